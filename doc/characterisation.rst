Characterisation
================

``irvex fit`` measures the delay and output slew of every timing arc of a cell, and the rise and fall capacitance of
every input, in ngspice 45 with the kit's own device models and cell netlist. It writes one Liberty fragment for each
cell and corner, and a manifest of the cells it ran at each corner. ``irvex merge`` joins the fragments of exactly those
cells into one library, so a fragment that an earlier run left behind is named and never merged. No value is read from the kit's
Liberty tables. From the kit's Liberty we read only the units, thresholds, slew derate, each cell's index, pins,
functions and arc split.

Arcs and side states
--------------------

For each output and related input we enumerate the side-input states in which the input toggles the output. Each
state gives the sense of its arc. A timing group of the kit holds the states that its ``when`` allows and that
match its ``timing_sense``, and a ``non_unate`` group holds the states of both senses. A table entry is the slowest
of the group's states at that slew and load, and the slew entry is the output slew of that same state.

sky130_fd_sc_hd writes no ``when`` on its timing groups, so the groups are split by sense alone. We follow that split
exactly.

- xor2_1 has one ``positive_unate`` and one ``negative_unate`` group for each input, each with a single state.
- a21oi_2 is negative unate throughout. A1 and A2 each toggle Y in one state, and B1 in three (A1 and A2 not both
  high), so the B1 table entry is the slowest of three.
- mux2_1's select input S has a ``positive_unate`` group (A0 low, A1 high) and a ``negative_unate`` group (A0 high,
  A1 low). A0 and A1 each toggle X in two states, with the other data input at either level.
- fa_1 has two outputs. Each input reaches COUT in one ``positive_unate`` group of two states (the other two inputs
  unequal), and SUM in a ``positive_unate`` and a ``negative_unate`` group of two states each.

A group that shares its input and output pin with another carries an ``sdf_cond``, so that an SDF written by OpenSTA
keeps the groups apart. A group with a ``when`` takes its Verilog form (``B == 1'b0`` for ``!B``). A sky130A group
without one takes the condition of its own side states, such as ``B == 1'b0`` on the ``positive_unate`` group of
xor2_1 A. A group that holds every state of its pins, the IHP default, takes none and is written after the
conditional groups of its pin. The reason is in the path playback note, section "SDF".

Decks
-----

decks/arc.sp characterises one cell, one corner, one related pin and one output, and decks/capacitance.sp every
input of one cell at one corner. Both take their netlist and control block from decks/cell.sp, load the models once,
set the temperature with ``.temp``, and run the cases of decks/case.sp in their ``.control`` block with
``alterparam`` and ``reset``. Each ngspice run has one thread and its own folder under build/runs/KIT/CORNER/CELL/.

An arc deck runs its output's own load index. COUT and SUM of fa_1 each have 13 loads in the kit's index halved,
and the two together 25. A cell with one output keeps one deck per related pin, named arc_PIN, and fa_1's are named
arc_PIN_OUTPUT.

For each case (one side state and one output) the deck works as follows.

1. A DC sweep of the related input, with the output tied to V_dd/2 through 1 ohm, gives the drive current for each
   edge. The tie is 1e12 ohm during the transients.
2. For each slew and load, each edge of the related input runs in its own transient, which starts from the DC
   operating point of the state before the edge (see "History before each edge"). The input moves at 10 ps along a straight ramp whose time between
   the slew thresholds, derated, equals the index slew.
3. The window is two ramps plus k C V_dd / I_on, with C the load plus a self capacitance, and the time step is at
   most the window over 800. An output edge that spans fewer than 10 such steps runs again at a finer step
   (section "Time step"). The kit file sets k and the self capacitance (``window_factor`` and
   ``self_capacitance``), 6 and 2 fF for sky130A. fa_1 takes 10 fF (``cell_self_capacitance``), because SUM
   switches through two inner stages that the output's drive current does not see.
4. When the output is not within 1 % of V_dd of its rail at the end of the window, the window doubles and the
   transient runs again, at most eight times. A point that is still unsettled fails its cell at that corner. The
   next load of the same slew row starts from the larger of its own window and the window that the last load
   settled in, and every slew row starts from the formula again, so a deck split by rows measures what the whole
   deck does.

5. The delay is measured from the input threshold to the output threshold, and the slew between the slew
   thresholds.

Every output of the cell carries the point's load in every case, as on the sign-off bench. A case that loads only its
own output leaves the other output at the last load of the case before it. With the deck writer of commit 58bf5b6,
fa_1's B to SUM rise delay at tt_025C_1v80 (A low, CIN high, 53.1 ps, 0.9 fF) was 330.4 ps after a COUT case that
ended on 156.6 fF, and 347.6 ps in a deck of the SUM cases alone.

Every transient logs an ``irvex_window`` line with its window, step, drive current and the output's distance from
its rail at the end of the window, and an ``irvex_unsettled`` line ends with that distance, so a failed point shows
how far it was from settling. tests/limits.test holds these limits to their values. It runs one inv_1 point that
settles on its fourth doubling and fails with three allowed, one that settles just inside the 1 % and one just past
it, one window against its formula, a next load that starts from the last settled window and one whose own window
is longer, a next load after an unsettled point, two rows that start afresh, and a
halved step at one point of inv_1 and xor2_1 at cold_1v2, which moves no delay or slew by more than 0.25 %. For the
second transient of section "Time step" it runs an inv_1 edge whose span lies a thousandth under the least step count
and one a thousandth over it, and a second transient whose settle bound is set to zero, which must fail the run.

Below the pull-up threshold the drive current of the output stage can say little about the edge. At cold_0v6 the
falling output of xor2_1 waits for an inner node that a PMOS must lift. The output's own pull-up gives 54 pA there,
and its pull-down, which sizes the window, 21.7 nA. The first window was 0.41 us and the edge settled after six
doublings, at 26.6 us, with a delay of 20.6 us. This is one point at 10 ps and 0.5 fF, from a one-off run of the deck
writer of commit 86e63d1 with ten doublings allowed. With the four
doublings of earlier commits xor2_1 and mux2_1 failed at cold_0v6. Eight doublings allow a window 256 times the
first, and the floor within a row keeps most of that cost to the first load of each row.

Every deck sets gmin to 1e-12 explicitly. At -40 C part of the DC voltage of a floating stack node comes from gmin
rather than leakage, so the value must not be left to a default.

A run fails when ngspice reports an error, a failed measure or an unsettled window, or when a measure line is
missing, repeated, off the index or not a number, or names a case or a retry count that is not a whole number in
range. A failed run leaves no fragment for its cell and corner but a file CELL.failed with the message beside the
fragments. ``irvex merge`` leaves such a cell out of that corner's library and prints it with the message, and
``irvex fit`` exits with status 3 after the other jobs end, printing the run folder.

Input capacitance
-----------------

decks/capacitance.sp drives each input along the kit's last index slew (1.5 ns on sky130A, 2.507 ns on ihp-sg13g2),
with every output at the cell's first index load. Each input is measured in the first side state in which it toggles
an output. For each input of fa_1 that state has the other two inputs unequal, so the input toggles COUT and SUM both.
Each edge gives two charges drawn from the input source.

- The charge over the swing, to the end of the window, divided by V_dd.
- The charge up to the moment the input crosses its delay threshold (``input_threshold_pct_rise`` or ``_fall``),
  divided by the voltage it has moved by then.

``capacitance`` is the mean of the two charges over the swing. ``rise_capacitance`` and ``fall_capacitance``, which
OpenSTA times with, are the charge over the swing of their edge, except on the inputs of the kit's heavy input cells
(``heavy_input_cells``, inv_8 on both kits).

NLDM carries one load per pin and edge, and that load sets both the driver's delay and its output slew. A receiver
driven by a slow edge draws its Miller charge where its output switches. On sky130A at tt_025C_1v80 inv_8 switches
below mid-supply, so a rising input draws that charge before the 50 % point and a falling one after it. The driver's
delay then wants the charge up to the threshold, while the stage past the net waits on the net's slow tail and
wants at least the charge over the swing. For a single pin of a few femtofarads this hardly matters. Eight inv_8 on
one nand2_1 are another case (path playback note, section "Heavily loaded net").

A heavy input's value therefore moves from the charge over the swing toward the charge up to the threshold, by 0.6
of the step between them.

- A rise value only moves up and a fall value only moves down. On both kits the stage past a rising net came early
  with the charge over the swing, and a falling net came late, so a step the other way would widen the larger error.
- A charge up to the threshold more than a factor of 1.35 from the charge over the swing is not taken. There the
  receiver's output lags its input (below), and the charge over the swing is written.

We chose the rule in one-off runs that timed the benches of the path playback note with OpenSTA on libraries whose
inv_8 A values were patched, against the ngspice arrivals of their played-back decks. So it was tuned on three corners.

- The share of 0.6 was the least worst of 0.5, 0.55, 0.6, 0.65 and 0.7 on sky130A at tt_025C_1v80, with worst
  arrival errors of 10.5, 9.5, 8.5, 9.1 and 9.9 %.
- The one-sided moves come from ihp-sg13g2 typ_1p20V_25C. With the share taken both ways on every input, the rise
  value fell to 22.93 fF and the inv_1 past the rising net with open inv_8 outputs came 12.9 % early.
- The lag factor comes from ihp-sg13g2 cold_0v6. There the fall value would have dropped from 21.51 to 16.74 fF, and
  the inv_1 past the falling net would have gone from 7.3 % to 24.8 % early while the net stayed over 17 % late.

sky130A hot_1v2 was run before the rule was settled, and it favoured the one-sided moves as well. With the share
taken both ways, the inv_1 past its open rising net came 11.5 % early. sky130A cold_1v2 and ihp-sg13g2 hot_1v0 played
no part in the choice.

This is what ``make lib`` at commit 944234f wrote for inv_8 A at each CI corner, in fF. The charges come from a one-off
run of the same capacitance decks.

.. list-table::
   :header-rows: 1

   * - kit and corner
     - over the swing
     - up to the threshold, rise
     - up to the threshold, fall
     - rise_capacitance
     - fall_capacitance
   * - sky130A tt_025C_1v80
     - 16.45
     - 19.54
     - 13.25
     - 18.30
     - 14.53
   * - sky130A hot_1v2
     - 15.59
     - 14.62
     - 12.76
     - 15.59
     - 13.89
   * - sky130A cold_1v2
     - 13.82
     - 11.15
     - 11.52
     - 13.82
     - 12.44
   * - ihp-sg13g2 typ_1p20V_25C
     - 24.54
     - 21.86
     - 21.99
     - 24.54
     - 23.01
   * - ihp-sg13g2 hot_1v0
     - 23.96
     - 20.83
     - 21.84
     - 23.96
     - 22.69
   * - ihp-sg13g2 cold_0v6
     - 21.51
     - 14.72
     - 13.56
     - 21.51
     - 21.51

Every other input is written with its charge over the swing, as at commit 21b0aed. Commit ef0a9f1 wrote the larger of
the two charges on every input, and that timed buf_1 into xor2_1 B, inv_8 A and nor3_4 C over 10 % late at the net on
sky130A at tt_025C_1v80 (path playback note). signoff holds each pin capacitance within a factor of 1.35 of its charge
over the swing, and the largest step written, inv_8 A's rise at tt_025C_1v80, is 1.11 times it.

The first load leaves the receiver's output free to follow its input, which gives the largest charge before the
threshold. A loaded receiver switches later and draws less of it. At tt_025C_1v80 inv_8 A drew 19.54 fF up to the
threshold of a rise with 0.5 fF on its output and 17.25 fF with the middle load of 22.75 fF.

The charge up to the threshold depends on more than the charge over the swing does. These figures come from one-off
runs of the capacitance deck and of the review of commit ef0a9f1.

- Slew. inv_1 A at tt_025C_1v80 drew 2.37 fF up to the threshold on a rise at 1.5 ns and 2.07 fF at 0.3 ns.
- Side state. xor2_1 B drew 4.20 fF on a rise with A low and 3.20 fF with A high, where the charges over the swing
  differ by under 1 %. We measure the first state only.
- Lag. Where the receiver's output lags its input, both edges draw part of their Miller charge after the threshold.
  On ihp-sg13g2 at cold_0v6 inv_1 A drew 2.29 and 2.15 fF up to the threshold against 3.37 fF over the swing, and
  2.42 and 2.30 fF at a slew of 80 ns. A heavy input in that state keeps its charge over the swing by the lag
  factor.

ngspice gives the source's charge as negative on a rising input and positive on a falling one, and a charge of any
other sign fails the run, because it means a swapped edge or a broken integral.

Time step
---------

A window that holds two ramps of a slow input can leave a fast output edge only a step or two. At tt_025C_1v80 a
falling S of mux2_1 at the last extended slew of 3.458 ns switches X high through its output stage in 20 ps, and the
window over 800 is a step of 14.5 ps. That rise slew came out 23.78 ps, against 20.05 ps with a tenth of the step.

Each edge therefore checks its own span after the first transient. When its slew covers fewer than 10 steps, a second
transient runs from the same DC point at a step of the slew over 20 and measures the delay and slew again.

- The second transient ends a slew plus two first steps after the later of the input's threshold crossing and the
  output's crossing of the threshold nearest its final level. It does not run the settling part of the window again,
  because the first transient has shown that the output settles. At 3.458 ns this ends the mux2_1 run at 3.0 ns
  instead of 11.6 ns.
- Each second transient logs an ``irvex_refine`` line with its step and end. A measure that the shorter run cannot
  finish fails the deck, as any failed measure does.
- A deck with a hold keeps one transient per edge, because an edge that it prints as unsettled has no slew to size
  the step. Only the hold study writes such decks.

The step error of a slew falls roughly as the square of the steps across it. Before the change the slews at the
last extended input slew were 18.8 % high at 1.6 steps and 3.6 % high at 4 steps, so an edge of 10 steps is
expected within about 0.5 % and one of 20 steps within about 0.1 %.

Results of the second transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``make lib`` for both kits on commit 5c0f02b, and on commit ad056dd, whose decks are those from before the change,
into a scratch folder. The table compares the two sets of libraries entry by entry against the arcs bound of 5 % or
2 ps, with the new value as the reference. A second check ran every arc case of each CI cell at its corner library's
last input slew and first two loads, with the decks of 5c0f02b at the written step and at a tenth of it, and gives the
worst share of the bound over all delays and slews. That check was a one-off script and is not in the repository.

=========== ============== ====== ======== ========= ================================================ ============
kit         corner         edges  run      entries   worst entry before (share of the bound)          worst after
                                  again    past the                                                    at a tenth
                                           bound                                                       of the step
=========== ============== ====== ======== ========= ================================================ ============
sky130A     tt_025C_1v80   18110  1383     23        fa_1 A to SUM rise slew, 3.458 ns and 0.5 fF,     0.06
                                                     35.36 ps against 31.34 ps (2.01)
sky130A     hot_1v2        20538  1371     27        fa_1 CIN to SUM rise slew, 7.97 ns and 0.5 fF,    0.02
                                                     75.24 ps against 65.27 ps (3.06)
sky130A     cold_1v2       22966  2152     33        fa_1 A to SUM rise slew, 18.37 ns and 0.5 fF,     0.06
                                                     115.2 ps against 93.09 ps (4.75)
ihp-sg13g2  typ_1p20V_25C  11730  485      24        mux2_1 S to X rise slew, 4.978 ns and 1.649 fF,   0.03
                                                     37.55 ps against 31.14 ps (3.21)
ihp-sg13g2  hot_1v0        13294  574      44        mux2_1 S to X rise slew, 9.882 ns and 1 fF,       0.06
                                                     61.94 ps against 52.00 ps (3.82)
ihp-sg13g2  cold_0v6       17986  683      25        mux2_1 S to X rise slew, 77.33 ns and 1 fF,       0.03
                                                     388.1 ps against 296.3 ps (6.20)
=========== ============== ====== ======== ========= ================================================ ============

Every entry that moved past the bound is a rise or fall slew at an input slew past the kit's index. No delay entry
moved by more than 0.10 of the bound, and that one, fa_1 A to COUT rise at cold_1v2, 10 ps and 0.5 fF, moved by
0.5 %. An IHP entry of a ``non_unate`` group repeats the entry of one of its states, so the IHP counts hold some
entries twice.

The second transients add 10.0 % to the time points that ngspice solved for the sky130A sample (51.0 million before,
56.2 million after) and 4.5 % for the IHP sample (35.4 and 37.0 million). Time points are our measure of cost here
because the wall times of these runs moved by more than that with the load on the machine.

tests/limits.test holds two such points to the arcs bound against a tenth of the step, mux2_1 S to X with A0 high
and A1 low at the committed sample's last slew and first load, on sky130A (limits-5.1) and on ihp-sg13g2
(limits-5.2). Both cases compare the deck and the committed sample, so a sample written by the old deck
fails them.

Scheduling
----------

``irvex fit`` writes every deck of the run before any of them starts, so that it can plan them as one set.

- Each transient counts with its cell's weight (``transient_weights`` in the kit file, 1 unless set). fa_1 weighs
  2, because its transients took 0.149 s against 0.068 s for a21oi_2 and mux2_1 in a trial fit at tt_025C_1v80
  with commit 58bf5b6.
- The share of a worker is the weighted transient count of all decks over the number of workers. An arc deck whose
  weighted count exceeds the share is split into ceil(count / share) pieces by input-slew rows, never finer than one
  row. Each piece loads the models again. Capacitance decks are never split.
- The pieces run longest first, ranked by weighted transient count times the kit's seconds per transient
  (``seconds_per_transient`` in the kit file). Ties go by name, so a plan does not depend on the order of the cells.
- The pool starts ngspice through a shell that keeps the pipe open until ngspice exits and then prints its status.
  Every end is noticed when it happens, and the next piece starts on the freed worker.

We do not batch many copies of a cell, each with its own slew and load, into one transient. Device evaluation
dominates ngspice's time, so little would be saved, and a time step shared by fast and slow copies would either
slow them all or miss the fast slews.

Every window is sized from its own point, so a piece prints exactly the values that the whole deck prints.
tests/schedule.test runs xor2_1 A at tt_025C_1v80 whole and in two pieces and compares every value, and it applies
a planted fault (tests/faults/no_deck_split.patch) to a copy of the planner to show that its planner case fails
without the split. tests/pool.test plays jobs of unequal length in both orders through a stand-in ngspice and checks
the order in which their ends are noticed.

``irvex fit`` prints the ngspice time summed over its runs, split into model loading and case loops, from the two
``rusage`` marks of each deck log. It also prints the scheduling ratio, the wall time over the summed time per
worker plus one model load. A pool that never idles, with no deck longer than the share, gets close to 1. The
figures are kept in build/runs/KIT/benchmark, and ``make check`` runs ``irvex benchmark``, which fails when the
ratio exceeds the limit in the Makefile. When a log lacks either mark, the figures are printed as not measured and
the benchmark fails. A sum larger than the pool's wall time times its workers fails the command.

The value of ``seconds_per_transient`` for sky130A, 0.078 s, is the time spent in the case loops over the planned
transients in the clean-clone CI run of commit 16b03ca (1376.2 s over 17,700 transients). It sets only the order
of the pieces, because every deck of a run comes from one kit.

Index
-----

On sky130A we write the kit's index with every interval split at its midpoint on both axes (ihp-sg13g2 has its own
rule, in section "ihp-sg13g2"). The inverters get a second split,
so their tables are 25 by 25 where the other cells have 13 by 13. Every table size has its own template
(irvex_delay_13x13, irvex_delay_25x25), because ABC refuses a table whose index is longer than its template's.

The index study checks these splits on our own tables. ``irvex fit -refine 1`` characterises the cells on an index
split once more than the written one, so the written index is every second point of each refined axis, starting with
the first. ``irvex index -lib FILE`` reads such a merged library and interpolates the written sub-grid of every
cell_rise, cell_fall, rise_transition and fall_transition table bilinearly at the other points of the refined table.
It compares each result with the measured value there, against the arcs bound of 5 % or 2 ps of the measured value,
whichever is larger. It prints the worst point of each cell as a share of the bound, and it fails when a share is
above 1.

``make index-study`` runs the refined fit of the CI sample into build/index-study, merges it and runs ``irvex index``
on the library of each corner. It is not part of ``make check``, because its refined fit took 43 min of wall time on
4 workers in the run below.

The figures below come from one run of these steps. The refined fit ran on commit 7ae6c1a with the ``-refine``
option of commit 6c9a9ed applied, and ``irvex index`` is that of commit 6c9a9ed. Each corner's library holds 48
tables, 49 by 49 for the inverters and 25 by 25 for the other cells, with 32,448 points off the written index.

========= ============ ===== =============== ================ ========= ========= ============= =================
cell      corner       share table           arc              slew (ps) load (fF) measured (ps) interpolated (ps)
========= ============ ===== =============== ================ ========= ========= ============= =================
inv_1     tt_025C_1v80 0.28  cell_fall       A to Y           756.9     1.61      29.28         28.71
inv_1     hot_1v2      0.20  rise_transition A to Y           142.5     0.60      41.58         41.17
inv_1     cold_1v2     0.14  rise_transition A to Y           756.9     0.81      115.96        116.78
inv_8     tt_025C_1v80 0.52  cell_fall       A to Y           1393.8    30.06     58.38         56.87
inv_8     hot_1v2      0.23  rise_transition A to Y           756.9     107.33    352.86        357.00
inv_8     cold_1v2     0.20  fall_transition A to Y           328.4     107.33    129.43        130.73
xor2_1    tt_025C_1v80 0.41  cell_fall       B to X, negative 863.1     0.66      72.54         71.05
xor2_1    hot_1v2      0.40  fall_transition B to X, positive 374.4     0.50      37.52         38.32
xor2_1    cold_1v2     0.32  fall_transition B to X, negative 162.4     1.54      47.65         48.42
buf_1     tt_025C_1v80 0.35  cell_rise       A to X           863.1     0.69      86.16         84.63
buf_1     hot_1v2      0.17  fall_transition A to X           374.4     1.75      40.29         39.94
buf_1     cold_1v2     0.42  fall_transition A to X           1287.7    0.88      40.07         40.92
nand2_1   tt_025C_1v80 0.73  cell_fall       A to Y           1287.7    1.85      44.63         43.00
nand2_1   hot_1v2      0.42  rise_transition A to Y           863.1     12.85     367.52        375.26
nand2_1   cold_1v2     0.42  rise_transition B to Y           863.1     0.50      121.65        124.18
nor3_4    tt_025C_1v80 0.81  rise_transition C to Y           162.4     0.90      68.77         65.98
nor3_4    hot_1v2      0.55  rise_transition C to Y           374.4     0.50      144.08        140.11
nor3_4    cold_1v2     0.32  fall_transition A to Y           162.4     12.27     45.98         46.72
========= ============ ===== =============== ================ ========= ========= ============= =================

Every cell's written index is within the bound at every corner. The largest share is 0.81, for the rise slew of
nor3_4 from C at tt_025C_1v80, and nand2_1 follows with 0.73 at the same corner. Of the 18 worst points, 13 lie
below 2 fF, in the first intervals of the load axis.

The same command on a written library judges the index one split coarser, which is the kit's 7 by 7 for all but the
inverters and 13 by 13 for them. We ran it on the libraries of the last ``make check`` in our build folder, which is
not committed. Its tt_025C_1v80 library is the sample committed since 034894f, so ``irvex index`` on that sample
repeats the first column.

========= ========== ============ ======= ========
cell      index      tt_025C_1v80 hot_1v2 cold_1v2
========= ========== ============ ======= ========
inv_1     13 by 13   0.996        0.437   0.427
inv_8     13 by 13   1.148        0.633   0.553
xor2_1    kit 7 by 7 1.315        0.772   0.778
buf_1     kit 7 by 7 1.074        0.477   1.301
nand2_1   kit 7 by 7 1.981        0.969   1.026
nor3_4    kit 7 by 7 2.583        0.851   0.776
========= ========== ============ ======= ========

One split coarser, every cell but inv_1 misses the bound at tt_025C_1v80 or cold_1v2, and inv_1 is at 0.996, which
leaves no margin. These shares bear out the kit file's split counts of one for every cell and two for the inverters.

At the worst points of buf_1 and nor3_4 at tt_025C_1v80 and of inv_8 at hot_1v2 in the first table, ``irvex lookup``
on these written libraries gives the study's interpolated value to 0.01 ps. The sub-grid that the study interpolates
is therefore the written table, measured again in a separate run.

The split counts were first chosen from a study on the first deck, which measured both edges in one transient (see
"History before each edge"). Its scripts were one-off and were not kept, so its figures cannot be rerun, and the
figures above replace them.

Input slews past the kit's index
--------------------------------

A path feeds one cell's output slew to the next cell's input, so at each corner the input slews must reach every
output slew of the run's cells. The kit's index stops at 1.5 ns. In the libraries of the last ``make check`` before
this change (commit c20b980, in our build folder and not committed) the largest output slew was 1.91 ns at
tt_025C_1v80, 3.95 ns at hot_1v2 and 12.26 ns at cold_1v2. At cold_0v6 a21oi_2 reaches 444 us.

``irvex fit`` therefore runs in rounds.

1. The first round runs the written index of every cell at every corner.
2. At each corner it takes the largest output slew of any cell, state, input slew and load. When that is past the
   last input slew, the index goes on in the kit's last ratio (1.5 ns over 0.651 ns, 2.30 for sky130_fd_sc_hd) up to
   the first point that reaches it, and the new intervals are split as often as the cell's own index.
3. The next round runs only the new rows, in decks named arc_PIN_extension1 and so on, and step 2 is repeated.

After three extensions a corner whose output slews are still past its last input slew fails every cell there with
both figures. No corner of the CI run or of the grid run below needed a second extension. Every cell at a corner
reaches the same last slew, though the inverters have twice as many rows on the way, and every pin's max_transition
is that last slew. The extension follows the cells of the run, so a run of inv_8 alone at tt_025C_1v80, whose output
slews stay below 1.5 ns, would keep the kit's last slew. The load index and max_capacitance stay the kit's, and the
capacitance decks keep the last slew of the kit's index. tests/characterise.test checks the extension points just
at and just past each step of the ratio, and runs inv_1 on the kit's 7 by 7 index at tt_025C_1v80 with one extension
allowed and with none.

Results
-------

The CI sample is sky130_fd_sc_hd__inv_1, inv_8, xor2_1, buf_1, nand2_1, nor3_4, a21oi_2, mux2_1 and fa_1 at
tt_025C_1v80, hot_1v2 (125 C, 1.2 V) and cold_1v2 (-40 C, 1.2 V). buf_1 and nand2_1 are in it because ABC cannot map
with a library that has no buffer and no two-input NAND. It stopped with "only 2 cell classes" on inv_1, inv_8 and
xor2_1, and crashed (status B) on those three with nor3_4, as it also did on the kit's own tables of those four cells.
ABC maps onto cells of one output only and warns about fa_1, so ``irvex map`` passes every cell with more than one
output to ``abc -dont_use``. With these cells the map of parity4 runs cleanly.

The figures below come from ``make lib`` and ``make signoff`` on commit cd9cba5, the first with the extended input
slews, whose ``signoff run signoff/sky130-ci.toml`` ended in SIGNOFF PASS with 672 table items and 57 capacitance
items. ``bash .ci/run`` in a clean clone of commit 2c9efa7 gave the same verdict and the same worst items. signoff compares one grid point and one point between grid points of each table, at each corner. The worst
item of each cell, as a share of its bound of 5 % or 2 ps, is given below with the table value and ngspice's. Where
signoff printed a range of ngspice values over the allowed side states, the one nearest the table is given, and a
table value inside the range counts as no error.

========= ================================================ ===== ========== ============ =========
cell      worst item                                       share table (ps) ngspice (ps) error
========= ================================================ ===== ========== ============ =========
inv_1     hot_1v2 fall slew, between points (6278 ps)      0.32  937.36     952.73       -1.61 %
inv_8     cold_1v2 fall slew, on the grid (6842 ps)        0.39  891.82     909.41       -1.93 %
xor2_1    tt_025C_1v80 A to X negative rise slew, between  0.28  245.93     249.42       -1.40 %
buf_1     hot_1v2 rise slew, on the grid                   0.23  72.93      73.79        -1.16 %
nand2_1   tt_025C_1v80 B fall delay, between points        0.35  417.07     424.39       -1.73 %
nor3_4    cold_1v2 A rise slew, on the grid (13170 ps)     0.17  1285.41    1296.69      -0.87 %
a21oi_2   tt_025C_1v80 A1 fall delay, between (2968 ps)    0.43  81.09      82.88        -2.17 %
mux2_1    cold_1v2 S to X positive rise slew, between      0.19  287.73     284.96       +0.97 %
fa_1      tt_025C_1v80 A to SUM negative rise slew,        0.41  69.43      68.04        +2.04 %
          between (2968 ps)
========= ================================================ ===== ========== ============ =========

Five of the nine worst items lie at input slews past the kit's 1.5 ns, which are given in brackets, so signoff
judges the extended rows too. The median error against the kit's tt_025C_1v80 tables is 14.59 % (signoff reference,
bound 25 %), as in the run of df47744 before the extension. hot_1v2 and cold_1v2 are not compared, because the kit
ships no library at those corners.

tests/capacitance.test compares the charges over the swing with the small-signal input capacitance integrated along
the DC transfer curve, from a second ngspice deck (tests/cases/input_ac.sp) with the same side inputs. The input
charge of a capacitive network depends only on its end states, so the two must agree once every node has reached its
DC level.
The bound is 0.5 %, under a quarter of the 2.2 % between the two pins of nand2_1, so a swap of A and B is seen.

- The deck probes at 10 Hz. Some stack nodes are held by leakage alone and do not follow a faster probe. At 100 kHz
  nand2_1 B integrates 0.4 % low, and at 1 kHz fa_1 A integrates 0.04 % low.
- The curve has 600 steps. Where COUT and SUM switch, the admittance of fa_1 jumps within a few millivolts, and 60
  steps integrated fa_1 A 0.18 % above a sweep at 0.1 mV.
- fa_1 is compared on A only. The admittance of B and CIN dips to -92 fF and -123 fF within a few millivolts, which
  600 steps integrate 0.7 % and 6 % off.

The figures of this list come from one-off ngspice runs at tt_025C_1v80, made while the method was chosen and not kept
in the repository, except the 0.4 % of nand2_1, which an earlier version of this note reported.

The values of tcltest's capacitance.test at tt_025C_1v80, in a run on commit ef0a9f1, are:

================== ========= ========= ========== ========== ==========
cell and pin       rise (fF) fall (fF) integrated rise error fall error
================== ========= ========= ========== ========== ==========
inv_1 A            2.05634   2.05641   2.05639    -0.002 %   +0.001 %
nand2_1 A, B high  2.05629   2.05643   2.05639    -0.005 %   +0.002 %
nand2_1 B, A high  2.02159   2.00156   2.02164    -0.002 %   -0.99 %
fa_1 A, B low,     3.91738   3.88569   3.92324    -0.15 %    -0.96 %
CIN high
================== ========= ========= ========== ========== ==========

nand2_1 B falling and fa_1 A falling miss, and stand on signoff/pending as listed test cases. Both have stack nodes
that only leakage moves. When B of nand2_1 falls with A high and Y has settled, the node between the two NMOS devices
is at 1.18 V against 1.41 V at DC. When A of fa_1 falls with B low and CIN high, a_382_47# is at 1.15 V against 1.36 V
at DC, and a_208_47# and a_1163_47# are at -0.21 V against 0 V. The charge drawn within the window therefore falls
short of the DC-to-DC value. The node voltages come from a one-off run of the same decks with the nodes printed at
the window's end. In a one-off run of the earlier deck at the middle slew, a long transient that counted fa_1's input
charge exactly gave the DC-to-DC charge of a sweep at 0.1 mV within 0.002 % on all three inputs.

The charge up to the threshold has its own comparison. Moved slowly, the input draws the admittance integrated from its
first rail to the threshold. inv_1 A drew 1.65611 fF on its falling edge against 1.66078 fF integrated (-0.28 %), held
to 1 %, and 2.36849 fF on its rising edge against 2.45200 fF (-3.4 %), held to 5 %, because there the Miller charge
comes before the threshold and the 1.5 ns ramp leaves the output behind its DC curve. Each value set against the other
edge's integral is off by +42.6 % and -32.5 %, so a swapped edge or a divisor of V_dd instead of V_dd/2 fails.

The scheduling figures of the same run are given below beside those of the clean-clone runs of commits d53ad12 and
16b03ca. d53ad12 held the pool at each blocking close until its own deck ended. None of the runs split a deck, because
none held more than a worker's share, which in the run of df47744 was about 8,200 weighted transients.

=============================== ================ ================ ================
figure                          commit d53ad12   commit 16b03ca   commit df47744
=============================== ================ ================ ================
cells and decks                 6 and 48         6 and 48         9 and 93
characterisation wall time      454 s            212.9 s          712.8 s
summed ngspice time             1431 s           1636.2 s         5607.4 s
of which loading models         210 s            260.0 s          410.0 s
scheduling ratio                2.48             1.01             1.01
``bash .ci/run``                9 min 12 s       5 min 56 s       14 min 56 s
=============================== ================ ================ ================

The ratio of commit d53ad12 is worked from its printed figures, because that commit did not print one. The summed
time grew by 14 % from d53ad12 to 16b03ca once all 8 workers stayed busy. Each ngspice run then shares the memory bus
and the clock with seven others, which we take to be the cause, though we have not measured it apart.

``make check`` prints the time of each step. In the run of df47744 they were 157 s for tcltest, 725 s for the
characterisation, 1 s for the Yosys map and 10 s for signoff, with the benchmark, the side build and the pending
check under a second each. The run stays well within the 45 minutes that the CI budget allows.

The extended index adds 66 decks in a second round, 2 to 12 slew rows at each corner, which took the CI sample from
93 to 159 decks. The clean-clone run of commit 2c9efa7 shared the machine's 8 cores with the grid run below, so its
times are not comparable with the table. It took 34 min 21 s in all, 227 s of tcltest and 1817 s of
characterisation, with 14,164.8 s of summed ngspice time over 1789.8 s of wall time, a scheduling ratio of 1.01.
The clean-clone run of commit f1a1730 had the machine to itself. It took 17 min 24 s in all, 184 s of tcltest and
847 s of characterisation, with 6497.6 s of summed ngspice time over 825.9 s of wall time, a ratio of 1.01, and
ended in SIGNOFF PASS.

Droop grid
----------

``make grid`` runs the requirements' first command as it stands, the six cells xor2_1, a21oi_2, mux2_1, fa_1, nor3_4
and inv_8 over -40, 27 and 125 C by 0.6, 0.9, 1.2 and 1.8 V, all with the tt models. A second fit runs the same cells
at hot150_1v8 (150 C, 1.8 V, model extrapolation) and at the kit's tt_025C_1v80 and ff_n40C_1v95. Both write into
build/grid. The target then merges one library per corner, runs ``signoff run signoff/sky130.toml`` and writes the
error histograms with ``irvex histogram``. signoff/sky130.toml includes the locked limits of the full specification,
which name 16 corners, and gives a ``lib`` for all of them but ss_100C_1v60.

- A cell whose fit fails at a corner is left out of that corner's library with its message, and the fit exits 3 so
  that the target goes on to the judgement.
- A cell whose model misses at a corner is named in ``GRID_LEFT_OUT_sky130A`` in the Makefile and left out by
  ``irvex merge -left-out``. It stands on signoff/pending as sky130:liberty:CELL/CORNER/present with its measured
  error.
- The target ends after signoff unless the verdict is SIGNOFF PASS, or SIGNOFF OPEN with every failed item on
  signoff/pending, so no histogram is drawn from a failed report.

ss_100C_1v60 is not fitted. In ``make kit-corners`` on commit 10dac86 (since replaced by ``make grid``) its median
error against the kit's tables was 27.19 % against the bound of 25 %, with every cell 20 to 34 % faster than the
kit's tables, and it stands on signoff/pending with that figure.

At 0.6 V and at 0.9 V at -40 C the pull-up devices are near or below their threshold, so the delays and slews reach
microseconds. The windows are sized from the drive current of each point as at every corner (section "Decks"), and
the input slews are extended past the kit's index to the cells' own output slews (section "Input slews past the
kit's index").

Results of the grid
~~~~~~~~~~~~~~~~~~~

The grid was fitted with commit cd9cba5, by the two fit commands of ``make grid`` into build/grid. The second ran
beside the last round of the first on 4 workers, so it ran as a command of its own, outside the target, with the
same command line. ``make grid-signoff`` then judged the libraries with commit 04c3e42, which adds the left-out cells
below. Both fits ran two rounds, one extension each, and no point failed to settle.

================================= ================ ================ ================
figure                            grid, 12 corners hot150_1v8, tt   both
                                                   and ff
================================= ================ ================ ================
workers                           8                4
decks                             504              126              630
wall time in ngspice runs         6749.4 s         2091.2 s
summed ngspice time               53,912.8 s       8342.5 s         62,255.3 s
of which loading models           3492.1 s         711.3 s          4203.4 s
scheduling ratio                  1.00             1.00
================================= ================ ================ ================

The first fit shared the machine with a ``make lib`` and a clean-clone ``bash .ci/run`` for most of its first round
and with the second fit in its second round, so its wall time is longer than the cores alone would need. The extension added 2 to 32 slew rows at each corner,
most at cold_0v6, where the last input slew is 952.8 us, and at room_0v6 (6.35 us) and cold_0v9 (1.195 us).

The first judgement failed 17 items, all at cold_0v6 but one. We left those cells out with ``GRID_LEFT_OUT_sky130A``
and they stand on signoff/pending with the errors below. The second judgement ended in SIGNOFF OPEN, with every
failed item one of those rows or the ss_100C_1v60 row. It passed 2910 of 2910 arcs items at 15 corners.

========= ========= ================================================================================
cell      corner    error that leaves it out
========= ========= ================================================================================
xor2_1    cold_0v6  slew +55.0 % at the last extended slew, and input capacitance 40 % below ngspice
a21oi_2   cold_0v6  slew +19.4 % at an extended slew, and B1 input capacitance 35 % above ngspice
mux2_1    cold_0v6  slew +98.5 % at the last extended slew, and +36.9 % between grid points
fa_1      cold_0v6  slew +101.1 % at the last extended slew, and CIN input capacitance 39 % above ngspice
nor3_4    cold_0v6  slew +9.0 % between grid points, and input capacitances 49 to 60 % above ngspice
inv_8     cold_0v9  fall slew -7.4 % on the grid at 518.6 ns
========= ========= ================================================================================

The slew misses lie at input ramps of 0.3 to 1 ms, and all but one are not step errors. We fitted these six cells
again at cold_0v6 and cold_0v9 with commit 5c0f02b, outside ``make grid``, and ``signoff run --only arcs`` on those
libraries failed 16 items. Every figure that signoff/pending gives for these cells came out the same, but mux2_1's
S to X negative fall slew between grid points at 817.9 us and 7.854 fF, which now passes at 2.742 us against 2.809 us.
At 952.8 us and 0.5 fF our deck gives xor2_1's A to X fall slew as 80.65 us at the written step and 80.69 us at a
tenth of it, against signoff's 52.05 us. We have not found the cause of those misses yet. The
capacitance misses come with the slow charge of stack nodes at 0.6 V. Our charge runs to the end of a window that
lasts hundreds of microseconds, so it takes in nodes that only leakage moves, and signoff's charge over swing is
smaller. In a one-off trial on a21oi_2 and nor3_4 at cold_0v6 with the deck writer of commit c20b980, a charge that
ended where the output settled gave erratic values on the long falling edges, from 1.24 to 3.00 fF on a21oi_2's
pins. We take the cause to be the gate current ringing under trapezoidal steps, since a single time point of it read
-2 nA, and kept the whole window.
Only inv_8 is left at cold_0v6.

The worst remaining item at each corner, as a share of its bound of 5 % or 2 ps, is below. A table value inside the
range of ngspice values over the allowed side states counts as no error.

============== ===== ===== ================================================ ========== ========== =======
corner         items share worst item                                       table      ngspice    error
============== ===== ===== ================================================ ========== ========== =======
tt_025C_1v80   192   0.43  a21oi_2 A1 to Y fall delay, between              81.09 ps   82.88 ps   -2.17 %
ff_n40C_1v95   192   0.37  nor3_4 C to Y fall delay, between                35.60 ps   36.34 ps   -2.05 %
cold_0v6       8     0.62  inv_8 rise slew, between                         57.86 us   59.72 us   -3.12 %
cold_0v9       184   0.48  xor2_1 B to X positive rise delay, on the grid   24.18 ns   24.77 ns   -2.38 %
cold_1v2       192   0.39  inv_8 fall slew, on the grid                     891.8 ps   909.4 ps   -1.93 %
cold_1v8       192   0.44  mux2_1 S to X negative rise slew, between        46.19 ps   45.19 ps   +2.21 %
room_0v6       192   0.38  mux2_1 A0 to X fall slew, between                72.43 ns   73.85 ns   -1.91 %
room_0v9       192   0.41  nor3_4 A to Y fall slew, on the grid             5.848 ns   5.969 ns   -2.03 %
room_1v2       192   0.34  fa_1 B to SUM negative rise slew, between        68.41 ps   67.27 ps   +1.69 %
room_1v8       192   0.35  nor3_4 C to Y fall delay, between                207.6 ps   211.3 ps   -1.75 %
hot_0v6        204   0.38  mux2_1 A0 to X rise slew, between                5.902 ns   6.016 ns   -1.90 %
hot_0v9        192   0.30  inv_8 fall slew, on the grid                     1.880 ns   1.909 ns   -1.51 %
hot_1v2        192   0.37  fa_1 CIN to SUM negative fall slew, on the grid  94.49 ps   92.79 ps   +1.83 %
hot_1v8        192   0.78  inv_8 fall delay, between                        28.42 ps   29.98 ps   -5.20 %
hot150_1v8     192   0.26  nor3_4 B to Y fall delay, between                90.89 ps   92.09 ps   -1.30 %
(model
extrapolation)
============== ===== ===== ================================================ ========== ========== =======

The inv_8 item at hot_1v8 is 5.2 % off but 1.56 ps, within the 2 ps floor. signoff's reference check compared three
corners, tt_025C_1v80 and ff_n40C_1v95 with the kit's libraries of those corners and room_1v8 with the kit's
tt_025C_1v80 tables, which it matched to that corner.

============== =========== ========= =======
corner         kit median  bound     verdict
============== =========== ========= =======
tt_025C_1v80   15.55 %     25 %      pass
ff_n40C_1v95   12.92 %     25 %      pass
room_1v8       15.57 %     25 %      pass
============== =========== ========= =======

The medians at tt_025C_1v80 and ff_n40C_1v95 are those of the run of commit 10dac86 on the kit's index, so the
extended rows did not move them.

Error histograms
~~~~~~~~~~~~~~~~

``irvex histogram`` groups the error of every delay and slew entry by temperature, against signoff's direct runs and
against the kit's tables where signoff compared them. ``make grid-signoff`` writes doc/histogram_sky130A.rst and
doc/histogram_sky130A.png, the note "Error histograms of sky130A", and draws the PNG with gnuplot. The committed
pair comes from the judgement of commit 04c3e42. Against the direct runs the median of magnitudes is below 0.1 % at
every temperature. Against the kit's tables it is 12.92 % at -40 C, 15.55 % at 25 C and 15.57 % at 27 C, the medians
of signoff's reference check.

ihp-sg13g2
----------

The second kit runs through the same decks, pool and merge as sky130A. Its kit file (kits/ihp-sg13g2.tcl) names the
cell netlist libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, the kit Liberty sg13g2_stdcell_typ_1p20V_25C.lib for
the header, index, functions and arc split, and the sections mos_tt, mos_ss and mos_ff of the corner library
libs.tech/ngspice/models/cornerMOSlv.lib. The cells have the supply pins VDD and VSS and no separate bulk pins.

- The MOS models are PSP, compiled as OSDI libraries that the kit's own .spiceinit loads from $PDK_ROOT/$PDK. Every
  deck folder gets a copy of that file behind our ``set num_threads=1``, and the pool starts ngspice with PDK set to
  ihp-sg13g2 for that run alone, because the shell of this machine sets PDK to sky130A. ``irvex::kit::load`` fails
  with the variable's name when the .spiceinit reads one that neither the shell nor the kit file sets.
- sg13g2_stdcell writes a ``when`` on its conditional timing groups and, beside them, a ``non_unate`` group with no
  ``when`` (xor2_1 A and B, mux2_1 S) or a group of all the states (a21oi_2 B1). We write the same split, and the
  unconditional group holds the slowest of its states at each point.
- The CI sample is sg13g2_inv_1, inv_8, xor2_1, buf_1, nand2_1, nor3_2, a21oi_2 and mux2_1 at typ_1p20V_25C, hot_1v0
  (125 C, 1.0 V) and cold_0v6 (-40 C, 0.6 V), judged by signoff/ihp-sg13g2-ci.toml. nor3_2 stands in for nor3_4,
  which the kit lacks, and there is no full adder.
- The window factor and self capacitance are those of sky130A. In the CI sample on the kit's index halved once, 68 of
  44,934 transients needed a doubled window and none stayed unsettled.

Device thresholds
~~~~~~~~~~~~~~~~~

tests/cases/ihp_threshold.sp is the IHP counterpart of the sky130A threshold deck. It sweeps the gate of one
sg13_lv_pmos and one sg13_lv_nmos of W 1 um and L 0.13 um at a fixed drain voltage and reads the gate voltage where
the drain current is 100 nA times W/L. The table gives its readings at the lowest and highest grid supply, from
ngspice runs of the deck at each temperature on commit dac7b13. tests/fit.test runs the deck at -40 C and holds each
device at the threshold it read at 0.6 V in a second deck, where it must draw the target current within 1 %.

========= ============= ============= ============= =============
temp (C)  pull-up 0.6 V pull-up 1.2 V pull-down 0.6 pull-down 1.2
========= ============= ============= ============= =============
-40       0.457 V       0.432 V       0.449 V       0.430 V
27        0.406 V       0.382 V       0.399 V       0.378 V
125       0.315 V       0.291 V       0.316 V       0.291 V
150       0.289 V       0.265 V       0.292 V       0.266 V
========= ============= ============= ============= =============

Every supply of the IHP grid therefore lies above the threshold of a single device, by 0.14 to 0.15 V at cold_0v6.
The stacked cells have less than that across each device of a stack, and we measured no stack threshold. The windows
at cold_0v6 are sized from the drive current of each point, as at every corner.

Index
~~~~~

The kit's index is 7 by 7, from 18.6 ps to 2.507 ns and from 1 fF to 300 fF on the cells of drive 1. A first run
of the CI sample on that index, with the deck writer of commit 2b7cf27 and a draft of the kit file, passed signoff's
reference check but missed the arcs bound at 17 of 300 points between grid points, by up to 14.3 % (nor3_2 C to Y
fall at hot_1v0). Halving every interval once left five misses, all at hot_1v0 and all at the midpoint of the first
load interval, by up to 8.5 %. There the delay at a slow input rises faster with the load than the line between the
two loads. Along the slew it stays close to the line (nand2_1 A to Y rise at 6.6 fF and 796 ps is 0.7 % off the line
between 640.8 and 951.9 ps).

A review found that one more halving of the load axis only halves that error and that other cells missed where
signoff did not look (design review row 80). The kit file now keeps one halving of both axes and splits the first
load interval into five intervals of one ratio (``first_load_points``), 1.65 on the cells of drive 1, so the
written index is 13 slews by 17 loads before the slew extension. With the extended slews the CI libraries hold 15 by 17
tables at typ_1p20V_25C, 17 by 17 at hot_1v0 and 23 by 17 at cold_0v6.

The index study of ``make index-study`` ran at hot_1v0 and typ_1p20V_25C on commit c27e490 (``irvex fit -refine 1``
into a scratch build, then ``irvex index``). It took 1192.7 s of wall time on 8 workers, with 8978.5 s of ngspice
time summed. Every delay table held the bound at every point off the written index. The tables that missed are all
transition tables.

========= ======= ============= ==================================================
cell      hot_1v0 typ_1p20V_25C worst table
========= ======= ============= ==================================================
inv_1     0.77    0.66          rise_transition at 38.1 ps
inv_8     0.83    0.70          cell_rise at 8656 ps and 10.7 fF (hot_1v0)
buf_1     0.24    0.21          cell_fall at 6204 ps and 17.8 fF (hot_1v0)
nand2_1   0.77    0.69          rise_transition at 38.1 ps and 1 fF (hot_1v0)
nor3_2    0.70    0.88          C to Y rise_transition at 38.1 ps and 1 fF (typ)
a21oi_2   2.09    2.83          B1 fall_transition, the group of three states
mux2_1    5.22    8.79          S non_unate transitions, and A0 and A1 (two states)
xor2_1    25.72   26.36         A and B non_unate transitions
========= ======= ============= ==================================================

The shares are the worst point off the written index as a share of 5 % or 2 ps. Every table that misses belongs to a
group of several side states, but one. Such a group's slew entry is the output slew of the state with the slowest
delay, so it jumps where that state changes between two grid points, and no index interpolates a jump. xor2_1's
non_unate group holds a state of each sense, whose output slews differ by up to a factor of two. These group tables
stand on signoff/pending as irvex:index:state-slews. signoff's arcs check, which compares the slew of the state whose
delay it found slowest, passes them.

The one table of a single state that missed, mux2_1 S to X negative_unate rise_transition at hot_1v0 (1.46 times the
bound at 6204 ps and 1.649 fF, in the extended slews), was the step error of section "Time step". There the library
of ``make lib`` on commit 5c0f02b gives 47.31 ps and our deck at a tenth of the step 47.38 ps, where the library of
commit ad056dd gave 53.97 ps.

Results of the CI sample
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``make lib KIT=ihp-sg13g2 JOBS=2`` on commit c27e490, which ran beside the IHP grid run,
and ``signoff run signoff/ihp-sg13g2-ci.toml`` on its libraries, which ended in SIGNOFF PASS with 732 arcs items.
The run planned 120 decks over two rounds, one extension of the slews at each corner, and took 4433.0 s of ngspice
time summed. The median error against the kit's typ_1p20V_25C tables is 3.05 % (signoff reference, bound 25 %).
hot_1v0 and cold_0v6 are not compared, because the kit ships no library there. The worst item of each cell, as a share
of its bound of 5 % or 2 ps, is given below.

========= ================================================== ===== ========== ============ =========
cell      worst item                                         share table (ps) ngspice (ps) error
========= ================================================== ===== ========== ============ =========
inv_1     typ_1p20V_25C rise slew, between points (796 ps)   0.39  223.8      228.2        -1.93 %
inv_8     typ_1p20V_25C fall delay, between points           0.42  41.87      42.77        -2.11 %
xor2_1    typ_1p20V_25C B to X fall slew with A high,        0.17  644.7      650.1        -0.83 %
          between points (2196 ps)
buf_1     cold_0v6 fall delay, on the grid, 300 fF           0.20  12540      12660        -0.99 %
nand2_1   hot_1v0 A fall slew, on the grid (4978 ps)         0.22  1672       1690         -1.09 %
nor3_2    cold_0v6 A fall slew, between points (6204 ps)     0.32  1001       1017         -1.60 %
a21oi_2   hot_1v0 B1 fall slew with A1 and A2 low, between   0.66  17.56      16.25        +8.07 %
mux2_1    typ_1p20V_25C S to X fall slew with A0 high and    0.98  35.53      33.57        +5.84 %
          A1 low, on the grid (3743 ps)
========= ================================================== ===== ========== ============ =========

The a21oi_2 and mux2_1 items lie within the 2 ps floor. The mux2_1 item is the same one-state table that the index
study found 1.46 times the bound between grid points at hot_1v0, and a slew at an extended input slew of the kind
that section "Time step" mends.

Droop grid of ihp-sg13g2
~~~~~~~~~~~~~~~~~~~~~~~~

``make grid KIT=ihp-sg13g2 JOBS=6`` runs sg13g2_xor2_1, a21oi_2, mux2_1, nor3_2 and inv_8 over -40, 27 and 125 C by
0.6, 0.8, 1.0 and 1.2 V, then at hot150_1v2 (150 C, 1.2 V, model extrapolation) and the kit corners typ_1p20V_25C,
slow_1p08V_125C and fast_1p32V_m40C, and judges all 16 corners with ``signoff run signoff/ihp-sg13g2.toml``. It builds
Liberty alone, because the alpha-power fit of these cells over the grid is not built yet. The fits ran on commit
4595658 beside the CI sample run of the section above, and the judgement and the histograms on commit 2e4fe8f.

=============================== ================ ================
figure                          grid, 12 corners 150 C and kit
                                                 corners
=============================== ================ ================
workers                         6                6
decks                           348              104
wall time in ngspice runs       2602.5 s         672.8 s
summed ngspice time             15,548.8 s       3945.9 s
scheduling ratio                1.00             1.02
=============================== ================ ================

Both fits ran two rounds, one extension of the slews each, and no point failed to settle. The first judgement failed
one item of 3354, mux2_1 S to X rise slew with A0 high and A1 low at slow_1p08V_125C, between grid points at 4360 ps
and 1.325 fF, 44.02 ps against 40.87 ps (+7.7 %, 1.54 of the bound). It is the one-state table that the index study
found short of the bound at hot_1v0. We left mux2_1 out of that corner, and the second judgement ended in SIGNOFF OPEN
with that left-out row its only open item, and passed 3311 of 3311 arcs items.

That miss was the step error of section "Time step". We fitted mux2_1 again at slow_1p08V_125C with commit 5c0f02b,
outside ``make grid``. Its table gives 40.12 ps at that point, against 40.36 ps from our deck at a tenth of the step,
and ``signoff run --only arcs`` on that library alone passed 43 of 43 items. mux2_1 is therefore back in that corner's
library, and its row has left signoff/pending. The grid as a whole has not been run again with that commit.

================ ===== ===== ================================================ ========== ========== =======
corner           items share worst item                                       table      ngspice    error
================ ===== ===== ================================================ ========== ========== =======
cold_0v6         204   0.32  nor3_2 A to Y fall slew, between (6204 ps)       1001 ps    1017 ps    -1.60 %
cold_0v8         210   0.37  a21oi_2 B1 to Y fall slew, between, 324 fF       4342 ps    4424 ps    -1.85 %
cold_1v0         204   0.54  a21oi_2 B1 to Y fall slew, A2 high, between      15.62 ps   14.53 ps   +7.48 %
cold_1v2         192   0.38  mux2_1 S to X rise slew, A0 high, between        22.25 ps   21.50 ps   +3.50 %
room_0v6         204   0.38  xor2_1 B to X fall slew, A high, on the grid     7977 ps    8132 ps    -1.91 %
room_0v8         204   0.53  mux2_1 S to X fall slew, A0 high, between        119.5 ps   116.4 ps   +2.63 %
room_1v0         198   0.77  mux2_1 S to X fall slew, A0 high, between        52.78 ps   50.82 ps   +3.87 %
room_1v2         192   0.53  inv_8 rise delay, between                        132.7 ps   136.3 ps   -2.63 %
hot_0v6          198   0.40  nor3_2 B to Y fall slew, between                 2910 ps    2969 ps    -1.99 %
hot_0v8          204   0.45  a21oi_2 B1 to Y fall slew, A2 high, between      1246 ps    1275 ps    -2.24 %
hot_1v0          192   0.66  a21oi_2 B1 to Y fall slew, A1 and A2 low         17.56 ps   16.25 ps   +8.07 %
hot_1v2          192   0.23  nor3_2 A to Y fall slew, between                 50.84 ps   50.26 ps   +1.15 %
hot150_1v2       192   0.23  a21oi_2 A1 to Y rise delay, between              262.1 ps   265.2 ps   -1.17 %
(model
extrapolation)
typ_1p20V_25C    192   0.98  mux2_1 S to X fall slew, A0 high, on the grid    35.53 ps   33.57 ps   +5.84 %
slow_1p08V_125C  152   0.29  a21oi_2 B1 to Y fall delay, A1 high, between      424.4 ps   430.7 ps   -1.45 %
fast_1p32V_m40C  192   0.56  mux2_1 S to X fall slew, A0 high, on the grid    18.84 ps   17.72 ps   +6.27 %
================ ===== ===== ================================================ ========== ========== =======

The items at cold_1v0, hot_1v0, typ_1p20V_25C and fast_1p32V_m40C lie within the 2 ps floor. The reference check
of the second judgement compared four corners, the three kit corners with the kit's libraries of those corners and
room_1v2 with the kit's typ_1p20V_25C tables, which it matched to that corner. slow_1p08V_125C gave 2.47 % in the first
judgement, with mux2_1 in it.

================ =========== ========= =======
corner           kit median  bound     verdict
================ =========== ========= =======
typ_1p20V_25C    2.90 %      25 %      pass
slow_1p08V_125C  3.28 %      25 %      pass
fast_1p32V_m40C  3.12 %      25 %      pass
room_1v2         2.85 %      25 %      pass
================ =========== ========= =======

doc/histogram_ihp-sg13g2.rst and its PNG, the note "Error histograms of ihp-sg13g2", come from the second judgement.
Against the direct runs the median of magnitudes is 0.15 % or less at every temperature. Against the kit's tables the
worst entries are xor2_1's non_unate transitions, up to 71 % below the kit's, which we take to be the two sides
holding different states in that group, though we have not measured it apart.

History before each edge
------------------------

The delay of a cell with a floating node in its stack depends on how long the state before the edge was held. We
play one history for every cell, the one that the sign-off bench plays. Each edge is its own transient and starts
from the DC operating point of the previous vector, which holds the related input at its previous level and the side
inputs at the case's levels. After a 10 ps lead the related input makes one straight ramp across the full supply,
whose time between the slew thresholds, derated, is the index slew. No edge follows another in the same transient,
so no table point depends on the point before it.

We read the rule from the bench's own decks. ``irvex history`` reads the arcs decks that ``signoff run`` leaves under
build/signoff/NAME/models/CELL/CORNER/ and carries the state of every source from one transient to the next. It
fails when a transient starts from initial conditions (``uic``, or ``.ic`` and ``.nodeset`` in the deck or in a file
it includes outside the kit), when more than one source changes or one changes more than once, when a ramp does not
span 0 to V_dd, or when a source has a form it does not know. ``make history-study`` runs it on the decks of the last
``make check``. On the run of commit 217ed9b it read 18 decks with 234 transients, and every one starts
from the DC point of the vector before its edge, with leads from 48.3 ps to 1981.6 ps.

The plan expected a hold of about 3 ns instead. The bench of an earlier signoff gave nor3_4 535.4 ps at cold_1v2
(A falling, B and C low, 45.6 ps and 1.1 fF), where the DC point gives 593.6 ps. The bench of signoff 1.6c gives
593.6 ps at that point against our 593.8 ps in the run of commit d53ad12, and nor3_4 has passed at all three CI
corners since then.

``irvex hold`` shows what the rule leaves out. It plays one grid point per corner with the rule and after holds of
the previous vector, and prints the written library value beside them. With a hold, the related input starts at DC
at the edge's final level, moves to the previous level along the same ramp, stays there for the hold and then plays
the measured edge, so the hold counts from the end of the first ramp to the start of the second. When the measured
edge starts, the output must be within the settling limit of step 4 under "Decks" of its previous level, or the hold
is printed as unsettled.
After a short hold the output may not have left its previous level at all, and then it never crosses the threshold of
the measured edge. A hold deck therefore measures the output level first and skips the delay and slew of an edge
whose output is off its level, printing them as ``unsettled``.

``make hold-study`` runs it at 53.1 ps and the third load of each cell's index, for nor3_4 with B and C low, for
xor2_1 with A high, and for the two stacked cells of this release. a21oi_2 A1 to Y rise has B1 low and A2 high, so Y
rises through B1's PMOS in series with A1's. fa_1 A to SUM rise is played with both positive_unate states, and B and
CIN high is the slower of them, in which SUM's inner node falls through the three NMOS devices of A, B and CIN with A
at the bottom. The table gives the delays in ps. The rows of nor3_4 and xor2_1 come from the libraries of the run of
commit 217ed9b, and those of a21oi_2 and fa_1 from the libraries of commit 10dac86.

========= ============================ ======= ======= ===== ===== ======
cell      arc and corner               written rule    1 ns  10 ns 100 ns
========= ============================ ======= ======= ===== ===== ======
nor3_4    A to Y rise, tt_025C_1v80    100.9   100.9   94.7  97.7  99.3
nor3_4    A to Y rise, hot_1v2         220.1   220.1   197.1 208.7 214.9
nor3_4    A to Y rise, cold_1v2        607.4   607.4   525.5 562.9 584.8
xor2_1    B to X rise, tt_025C_1v80    78.6    78.6    76.0  77.0  77.6
xor2_1    B to X rise, hot_1v2         158.7   158.7   151.0 154.5 156.6
xor2_1    B to X rise, cold_1v2        424.8   424.8   398.1 409.2 416.3
a21oi_2   A1 to Y rise, tt_025C_1v80   69.1    69.1    66.8  67.8  68.4
a21oi_2   A1 to Y rise, hot_1v2        136.0   136.0   129.2 132.5 134.5
a21oi_2   A1 to Y rise, cold_1v2       355.4   355.4   329.5 340.3 347.3
fa_1      A to SUM rise, tt_025C_1v80  111.7   111.7   109.7 110.5 111.0
fa_1      A to SUM rise, hot_1v2       268.0   268.0   258.1 263.5 265.6
fa_1      A to SUM rise, cold_1v2      345.1   345.1   (a)   342.3 343.6
========= ============================ ======= ======= ===== ===== ======

(a) unsettled. With B and CIN low, SUM falls for about 1.8 ns at cold_1v2, so 1 ns after the first ramp it had not
left its high level when A rose again.

The rule's delay equals the written one at every point, and it is the slow end of the range. A cell that toggled
shortly before, as in a hold check or the noise study's short periods, switches faster than its table says, by
13.5 % for nor3_4, 6.3 % for xor2_1 and 7.3 % for a21oi_2 at cold_1v2 after 1 ns. fa_1 moves least, by 3.7 % at
hot_1v2 after 1 ns. tests/history.test plays the nor3_4 point at cold_1v2 with the rule and
after 3 and 30 ns holds and checks that the rule is the slower by at least 2 %. It also compares the 3 ns figure and
the rule within 0.5 % with tests/cases/nor3_hold.sp, a deck of the same point that does not use our deck writer.
