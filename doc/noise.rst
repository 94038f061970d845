irvex noise
===========

The noise command predicts the probability p that a short path computes correctly with Gaussian noise on its
evaluation nodes. Its analytic half is built in this release and runs as ``irvex noise -analytic``. The playback in
ngspice that checks it is not built yet (signoff/pending row irvex:noise:playback), and without -analytic the
command stops with an error that names that row. This note gives the design, the analytic model as built with its
results, and the rules that the full-adder study must keep when it is built.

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

Analytic model
--------------

::

   irvex noise -analytic (-path NAME | -netlist FILE) -sigma {VOLTS ...} -tn SECONDS [-kit KIT [-corner CORNER]] [-build DIR]

Without -kit the command runs both kits, each at the default noise corner of its kit file (sky130A hot_1v2,
ihp-sg13g2 hot_1v0). -corner needs -kit, because corner names differ between kits. -samples and -seed belong to the
playback, and with -analytic they are refused.

Inputs
~~~~~~

================ ==================================================================================================
input            what is read
================ ==================================================================================================
``-path NAME``   tests/cases/NAME.v through the kit's cell map. parity4 is the first document's parity circuit of
                 three XORs followed by its chain of five inverters.
``-netlist``     a structural netlist of kit-neutral cells or of the library's own cells
library          build/lib/KIT/CORNER/irvex_KIT_CORNER.lib. A missing one is an error that names the ``irvex fit``
                 and ``irvex merge`` commands that build it.
fits             build/fit/KIT/CELL.tsv of ``make alpha-power`` for each cell of the netlist, where present. The
                 report names each file read and each cell that has none.
================ ==================================================================================================

We do not read the netlist that ``irvex map`` writes, because Yosys removes the inverter pairs of the chain, and what
is left is not the circuit of the first document.

Method
~~~~~~

- **Equation (1).** p = 0.5 + 0.5 erf(V_dd / (2 sqrt(2) sigma)) and its inverse, with erf, erfc and their inverses in
  Tcl (lib/irvex/erf.tcl). 1 - p is taken from erfc, so that it keeps its digits in the tail. tests/erf.test holds all
  four to scipy within 1e-12 relative, down to 1 - p = 1e-12 and beyond. An incoming p of 0.5 or less, a p above 1,
  a sigma of 0 or below and a value that is not a number are named errors. A p of exactly 1 is a node without noise.
- **T_s.** For each gate input we read T_s at t_in = T_n and at the instance's load, which is the sum of its readers'
  ``capacitance``, or the kit's path load of 4 fF on a primary output. That attribute is the charge over the swing. STA
  times an inv_8 input with values that lean toward the charge up to the delay threshold (characterisation note,
  section "Input capacitance"), and every other input with the charge over the swing. Each output edge is read from a passing fit
  where one covers the temperature, the supply, t_in (T_n to 4 T_n) and the load (between two fitted loads, linear in
  the load), and else from the library table with OpenSTA's bilinear interpolation. A point outside the table's index
  and a missing table are named errors. Both the fit and the table hold the slowest side state of the arc.
- **Edge.** Of the two output edges we take the faster, because it passes more of the noise. The report row names
  the edge and its source, "fit" or "table".
- **Equation (3).** sigma_eq = sigma sqrt(min(1, T_n / T_s)), where sigma is the incoming p turned back into an RMS
  value by the inverse of equation (1). A gate filters only noise faster than itself, so it never amplifies noise.
- **Truth tables.** A cell is one stage built from its Liberty function, with one node for each input pin and one for
  the output. lib/irvex/truth.tcl enumerates every pattern of flipped nodes and returns, for each input vector, the
  probability of a correct output as a polynomial with integer coefficients. It takes any stage graph, so the XOR of
  the first document's Fig. 1 (two inverters and one complex stage, p3 = p4 = p5) is derived the same way.
- **Propagation.** lib/irvex/propagate.tcl orders the gates topologically and visits each once. A gate's p is its
  polynomial at the p_eq of its inputs and the node p of its own output, averaged over equally likely input vectors.
  Every node carries the same sigma, so its own p comes from equation (1) directly. A cycle, an unknown cell, an
  unconnected input and a net with two drivers are named errors.

Report
~~~~~~

For each kit, corner and sigma the command prints one row per reader of each evaluation node and one row per
primary output, then the path's p at each output.

=============== =====================================================================================================
column          meaning
=============== =====================================================================================================
node            the evaluation node, a primary input or a cell output net
driver          ``input`` or the cell that drives the node
reader          the gate input that the row filters into, or ``output``
load fF         the reader's output load at which T_s is read, or the primary output's load
edge            the faster output edge of the reader, whose T_s is used
T_s ps          the settling time of that input and edge
source          ``fit`` or ``table``
sigma V         the node's RMS value, from its p by the inverse of equation (1)
sigma_eq V      the filtered RMS value at the reader's input, equation (3)
1 - p_eq        the reader input's error probability after filtering
p               the node's own p
=============== =====================================================================================================

The command closes with the first document's average differences between analytic and simulated p, 0.5 % for its
parity circuit and 0.54 % for its inverter chain. They are information only and never a pass mark.

Hand calculations
~~~~~~~~~~~~~~~~~

Each kind of figure that the report prints is held to a hand calculation in the tests. The made-up library
tests/cases/noise.lib gives the gate cases their T_s.

===================================================== ================ ============================================
case                                                  value            test
===================================================== ================ ============================================
p at 1.2 V and sigma 0.2 V                            0.998650         noise_model.test equation1-1.1
sigma_eq at sigma 0.2 V, T_n 10 ps, T_s 100 ps        0.0632456 V      noise_model.test equation3-1.1
table T_s at 30 ps and 10 fF, last interval            28.75 ps         noise_model.test table-1.1
fit T_s half way between two fitted loads             80.467 ps        noise_model.test fit-1.1
three inverters, 1.2 V, sigma 0.5 V, T_s 100 ps       0.884873223      propagate.test chain-1.1
one XOR with T_s of 100 ps and 25 ps on its inputs    0.862635614      propagate.test gate-1.1
Fig. 1 XOR averaged over its four input vectors       equation (2)     truth.test, term by term
===================================================== ================ ============================================

The inverter chain is worked stage by stage in the comment of its test. An inverter output is correct when neither or
both of its input and its own node flip, so p = p_eq p0 + (1 - p_eq)(1 - p0) at each stage.

Results
~~~~~~~

``make noise`` runs ``irvex noise -analytic -kit KIT -path parity4 -sigma {0.15 0.2 0.25} -tn 10p`` in make check,
after ``make alpha-power`` and ``irvex path``. The figures below come from ``irvex noise -analytic -path parity4 -sigma {0.15 0.2 0.25} -tn 10p``
on commit 2b28787, with libraries of xor2_1 and inv_1 that ``irvex fit`` and ``irvex merge`` wrote at each corner, and
with the fits of ``make alpha-power JOBS=4`` on the same commit for each kit.

======================= ========= =========== =========== ===========================================
kit and corner          sigma (V) node p      path p      T_s source
======================= ========= =========== =========== ===========================================
sky130A hot_1v2         0.15      0.999968    0.999968    table, every input
sky130A hot_1v2         0.20      0.998650    0.998650    table, every input
sky130A hot_1v2         0.25      0.991802    0.991802    table, every input
ihp-sg13g2 hot_1v0      0.15      0.999571    0.999571    fit, every input
ihp-sg13g2 hot_1v0      0.20      0.993790    0.993786    fit, every input
ihp-sg13g2 hot_1v0      0.25      0.977250    0.977056    fit, every input
======================= ========= =========== =========== ===========================================

- At these corners the XOR stages settle in 120 to 260 ps and filter the noise of their inputs almost completely, so
  the path's p is close to the p of the output node's own noise. The inverters settle in about 30 ps and pass the
  most, up to 1 - p_eq = 2.6e-4 at ihp-sg13g2 and sigma 0.25 V.
- On sky130A the CI fit at 125 C drops 1.2 V for both cells (doc/fit.rst), so every T_s at hot_1v2 comes from the
  table. T_n = 10 ps is the table's first slew there.
- On ihp-sg13g2 the table's slews start at 18.6 ps, so every T_s comes from the fit. Its loads reach 7.4 fF, past
  the 5.70 fF of an XOR A pin, for that reason (the kit's fit load, doc/fit.rst).

Limits
~~~~~~

- These are analytic figures only. Nothing here has been held to a simulation of the noisy path, which the playback
  will do.
- T_s is that of the slowest side state (design review, row 70), which filters more noise than a faster state
  would. Its effect on p is measured only by the playback.
- On ihp-sg13g2 the command runs only where a fit covers the corner, because the tables' slews start at 18.6 ps.
  The CI fit covers -40 and 125 C, so typ_1p20V_25C fails by name, and so does cold_0v6, where inv_1 has no fit at
  0.6 V.
- The method treats the nodes as independent. parity4 has no reconvergent fan-out, but a netlist with it would give a
  gate two correlated inputs.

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
