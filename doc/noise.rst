irvex noise
===========

The noise command is not built in this release. This note gives its design and the rules that the full-adder
study must keep when it is built.

Design
------

::

   irvex noise -path parity4 -sigma {0.15 0.2 0.25} -tn 10p -samples 2000 -seed 7 [-kit K] [-corner C]

The command predicts the probability p that a short path computes correctly with Gaussian noise on its evaluation
nodes, and plays the same path back in ngspice with that noise.

- The evaluation nodes are the primary inputs and every cell output net. Each node's p comes from equation (1) of
  "Analysis of probability and energy of nanometre CMOS circuits in presence of noise".
- The truth-table deriver turns each cell's Liberty function into a polynomial in the node probabilities, and a
  brute-force enumeration of node states checks every polynomial.
- The graph propagator visits the gates in topological order. It filters each incoming noise with equation (3) as
  sigma_eq = sigma sqrt(min(1, T_n / T_s)), with T_s from the alpha-power fit (see "Alpha-power fit", section
  "Design") or, where no fit passes, from the measured table.
- decks/noise.sp places a voltage source in series at every evaluation node. Its waveform is Gaussian samples every
  T_n joined by straight lines, read by an XSPICE filesource and drawn from seeded generators.
- Each case prints the analytic p, the simulated p with its 95 % Wilson interval, and their difference. The
  specification's bound is 0.03 absolute on p.

On a path, every node carries its own source, so the output is read on the load side of its source at a noise
sample time, where the noise has its full RMS value.

Full-adder study
----------------

The requirements ask whether the SUM and COUT outputs of sky130_fd_sc_hd__fa_1 filter the same noisy input
differently, which is the point of "Modeling multi-output filtering effects in PCMOS" (section II-A).

We put noise on input A alone and hold B and CIN at 01 or 10, so that neither output is masked (section II-E of
that paper). A takes a new seeded random value once per period. Each output drives its own load, and an error is
counted when an output lies on the wrong side of V_dd/2. The noise steps are 0.5 ns, as in section IV-B of the same
paper, and sigma is 0.2 V, as in its section IV-A. The study runs on sky130A only.

The rules below replace the path's read rule and the paper's 2 ns period for this study.

Corner
~~~~~~

The study runs at hot_0v9 (typical devices, 125 C, 0.9 V). At 0.9 V and sigma 0.2 V, equation (1) gives
1 - p = 0.0122 on the noisy input.

At 0.9 V the cells are slowest when cold, because the hvt pull-up devices are near their threshold at 27 C and
below it at -40 C (see "Alpha-power fit", section "Pull-up threshold"). The delays below are the slowest over
both edges of A and both side states, each with a 10 fF load and a 50 ps input ramp. The settling time runs from A
at 50 % until the output is within 10 % of its final rail.

========== ================== =================== ================== ===================
temp (C)   xor2_1 A to X (ns) fa_1 A to COUT (ns) fa_1 A to SUM (ns) fa_1 settling (ns)
========== ================== =================== ================== ===================
-40        101.6              49.9                80.7               120.5
27         7.54               7.42                10.2               13.05
125        1.46               2.27                2.86               3.44
========== ================== =================== ================== ===================

These come from a single-cell ngspice run of tests/cases/fa1_settle.sp::

   OMP_NUM_THREADS=1 ngspice -b tests/cases/fa1_settle.sp

The deck as committed is the 125 C run. The -40 C and 27 C rows used the same deck with ``.temp`` set to -40 and
27 and the ``half`` parameter set to 2u and 50n. The slowest output is SUM after a falling A at every temperature.

Period and read window
~~~~~~~~~~~~~~~~~~~~~~

- The settling time is measured with the study's own A edge (a 0.5 ns straight segment, as the noise source draws
  it) and the study's own output loads, from the start of the period until the slower output is within 10 % of its
  final rail.
- The read window starts on the first noise step at or after 1.5 times that settling time and is four noise steps
  (2 ns) long.
- The period is the window's start plus its length, and at least 1.5 times the slower output's 50 % delay.

With the 0.5 ns edge, SUM at hot_0v9 settles 3.84 ns after the period starts, so the window runs from 6.0 ns to
8.0 ns and the period is 8.0 ns (16 noise steps). The 3.84 ns comes from tests/cases/fa1_settle.sp as committed but
with ``ramp`` set to 0.5n, taken from the start of the falling ramp of A, with the deck's 10 fF loads.

The window starts this late because noise on A also slows the output edges. In a scratch run with a 6 ns period and
a window from 4.0 ns (1.16 times the settling time of the 50 ps edge), SUM counted 19 errors and COUT 3 in 20,000
periods at sigma 0.2 V. Every error that we inspected (12, from two seeds) followed a falling A and fell between 4.0
and 5.4 ns, so these were late edges, not noise that passed through. Reads at the end of the same periods counted
none at either output.

Read phase
~~~~~~~~~~

In each period both outputs are read at one instant, drawn uniformly over the read window from a generator seeded
from -seed. SUM and COUT see A one propagation delay earlier, and their delays differ. A read at a fixed noise
sample time therefore finds each output at a different position between noise samples, where the noise RMS differs.
Because the window is a whole number of noise steps, a uniform read phase places every output uniformly between
samples whatever its delay.

The size of this effect was calculated from equation (1) for two outputs that are pure delays of 0.5 ns and 0.75 ns,
at 0.9 V and sigma 0.2 V. A straight line between two independent samples has an RMS of
sigma sqrt((1 - u)^2 + u^2) at fraction u of a step.

=============================== =============== ========== ======================================
read                            RMS (V)         error rate 95 % Wilson interval at 2000 samples
=============================== =============== ========== ======================================
0.5 ns output, on a sample      0.200           0.0122     0.0083 to 0.0181
0.75 ns output, between samples 0.141           0.00073    0.00017 to 0.0032
either output, uniform phase    0.163 (mean)    0.0036
=============================== =============== ========== ======================================

The intervals are taken at the expected error counts.

At the fixed read the two intervals are apart with probability 0.99 (binomial enumeration at 2000 samples), so the
study would pass with no filtering at all.

Noise-off run
~~~~~~~~~~~~~

Every study case runs the same deck a second time with the noise amplitude set to zero, with the same seeds for A
and for the read phases. That run must count zero errors at both outputs. Any error there means the period or the
window is too short, and the case fails with its counts. It is never reported as a rate.

A noise-off run cannot see an edge that the noise itself makes late. The study therefore counts errors in two
classes, the periods in which A changed and those in which A kept its value, and reports both. The per-output rates
are taken from the periods in which A kept its value. When the two classes of one output disagree (their 95 %
intervals are apart), the case fails with both counts, because the window is then too early.

The scratch runs show why this is needed. With the paper's 2 ns period and the noise off, reads at the end of
each period counted the following in 2000 periods.

=========== ============== ===============
corner      SUM errors     COUT errors
=========== ============== ===============
room_0v9    1037 (51.9 %)  888 (44.4 %)
hot_0v9     491 (24.6 %)   0
=========== ============== ===============

At hot_0v9 those two rates have disjoint intervals (0.227 to 0.265 against 0 to 0.0019), so the 2 ns period
reports a per-output difference with no noise present. With a 7.5 ns period and a window from 5.5 ns, the noise-off
run counted no errors at either output in 2000 periods.

Sigma and sample count
~~~~~~~~~~~~~~~~~~~~~~

The rates at sigma 0.2 V are too small to measure. Equation (3) with T_n = 0.5 ns and the delays at hot_0v9 gives
sigma_eq of 0.094 V at COUT and 0.084 V at SUM, so the predicted rates are 8.2e-7 and 3.7e-8. Separating them would
take about 1.1e7 periods, and the scratch runs counted no error at either output in 10,000.

- The study takes the smallest sigma, in steps of 0.1 V from 0.2 V, whose predicted rates give two 95 % intervals
  that are apart at their expected counts within 2000 periods. The run at sigma 0.2 V is kept and reported as
  information.
- When no sigma up to 0.6 V qualifies, the study fails with a named error and never runs an unbounded sample.
- The prediction needs fa_1's T_s at hot_0v9 for input transitions of 0.5 to 2 ns, so the CI fit sample holds fa_1
  at 125 C with those slews.

At hot_0v9 and sigma 0.5 V, a scratch run of 1999 periods (window from 5.5 ns) counted 89 COUT errors (0.036 to
0.055) and 40 SUM errors (0.015 to 0.027), against predicted rates of 0.028 and 0.016. Counting only the periods in
which A kept its value, COUT had 42 of 983 (0.032 to 0.057) and SUM 15 of 983 (0.009 to 0.025), still apart. At
sigma 0.4 V the counts were 21 and 9, whose intervals overlap.

CI
~~

We estimate that one study case and its noise-off run take about 750 s together on one core, so make check runs
the two on two cores. By the same estimate the step adds about 6.5 minutes to the CI run, which must end within the
specification's 60 minutes. make check will print the step's measured time.

Runs behind these figures
~~~~~~~~~~~~~~~~~~~~~~~~~

- The delays and settling times come from tests/cases/fa1_settle.sp, as above, the 3.84 ns with the 0.5 ns edge
  among them.
- The pure-delay rates are calculated from equation (1) as described under "Read phase".
- The error counts come from scratch fa_1 transients at hot_0v9 and room_0v9, the sigma 0.4 and 0.5 V counts from a
  second set of scratch runs with two fa_1 cells (B and CIN at 01 and at 10). A took a seeded random value each
  period and carried seeded Gaussian noise every 0.5 ns, both in one PWL source. Each output drove an inv_1 whose
  output carried 10 fF. The inv_1 input is a lighter load than the 10 fF of the settling deck, so the windows of
  those runs err on the late side. Neither those decks nor the generator that wrote them is kept, so these counts
  cannot be repeated until decks/noise.sp exists.
- The CI times of about 750 s and 6.5 minutes are estimates from a run that is not kept.

Our ngspice runs had a .spiceinit beside the deck with ``set num_threads=1`` and ``set ngbehavior=hsa``.
