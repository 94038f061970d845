Alpha-power fit
===============

``irvex fit`` fits the delay model of equation (3) in "Analysis of probability and energy of nanometre CMOS circuits
in presence of noise" to our own ngspice runs,

::

   T_s = K1 * t_in + K2 * V_dd / (V_dd - Vth)^alpha

with t_in the input transition. The noise model reads T_s at t_in = T_n (10 ps), the noise sample period of the
requirements' noise command, and at a path instance's load. This note gives the design, the supply rules that
sky130A needs and the measured results.

Design
------

Vth and alpha are fitted once per cell and temperature, as the requirements' ``irvex fit`` command asks. K1 and K2
are fitted per arc and load, where an arc is a related pin, an output and an output edge. All of a cell's arcs and
loads at one temperature therefore form one fit, with one pair of constants for each arc and load.

- **Slews.** The fit uses 1, 2, 3 and 4 T_n. t_in is the input slew as the kit's Liberty measures it (20 to 80 % on
  sky130A, with its derate), the same convention as our tables.
- **Loads.** Every point of the cell's own load index (the kit's index, split as for its Liberty) up to and
  including the first at or above the kit's fit load. The largest net of parity4 is an XOR output driving the next
  XOR's A pin, 3.84 fF in our sky130A tt_025C_1v80 library and 5.70 fF in our ihp-sg13g2 hot_1v0 library. The fit
  load is therefore 4 fF on sky130A, equal to its path load, and 6 fF on ihp-sg13g2, whose fit then runs to the
  index load of 7.4 fF. On ihp-sg13g2 the noise model can read no T_s at T_n = 10 ps from the table, whose slews
  start at 18.6 ps, so every instance load of parity4 must lie within the fitted loads.
- **Supplies.** Those of the temperature that lie above the pull-up threshold, from the requirements' grid and the
  kit's fit-only supplies (section "Fit-only supplies").
- **Delay.** A point's delay is that of the slowest side state, as in our Liberty tables.
- **Decks.** The arc deck of the Liberty characterisation, with its windows and measures. At each fitted supply one
  deck per related pin and output runs the fit points, and at every supply a second one runs the unseen points.

The fitter first searches a fixed grid of 24 Vth by 21 alpha values inside the bounds, then runs Levenberg-Marquardt
on Vth and alpha from the best grid point. At every evaluation K1 and K2 of each arc and load are solved by weighted
linear least squares. Each residual is the point's error over max(5 % of its delay, 2 ps), the specification's bound,
so the least squares weigh every point as the bound does. The pass mark is the worst point, which least squares do
not minimise, and we keep plain least squares.

A fit fails, and nothing is written for it, in these cases:

============================== ===================================================================
error                          when
============================== ===================================================================
FIT_ITERATIONS                 200 iterations pass without convergence
FIT_BOUND                      Vth or alpha ends within 1e-6 of its range from a bound
FIT_SINGULAR                   the normal matrix of an arc's K1 and K2, or of Vth and alpha, is singular
FIT_NEGATIVE                   any K1 or K2 is negative
FIT_SUPPLIES                   fewer than three supplies lie above the threshold (an error of the run)
============================== ===================================================================

The bounds are 0.05 V to 0.95 of the lowest fitted supply for Vth, and 1.0 to 3.0 for alpha. A parameter that
reaches a bound with its descent pointing outward is held there while the other moves. Without this the joint step
was clamped each time and the free parameter crawled until the iteration limit, so a case just past a bound ended as
FIT_ITERATIONS.

The fit starts from every supply and drops the lowest while it fails or while its worst training point lies outside
the bound, down to three supplies. Unseen points never choose the supplies. Each dropped supply is a part of the run
that is left out and stands on signoff/pending with the error of the fit that dropped it.

An arc whose K1 or K2 comes out negative at any load is taken out of its cell's fit, and the cell is fitted again
without it, from every supply, while another arc remains. A negative K marks an arc whose supply dependence the
cell's shared Vth and alpha cannot follow, so the least squares trade its slew term against its supply term. It need
not mean a delay that falls as the input slows. Without this rule one such arc at one load left every arc of the
cell out, as it did for fa_1 and mux2_1 in the make fit-grid run on commit 5ced919.

- **Supplies first.** Supplies are dropped before an arc is taken out, so an arc goes only when the fit on the
  fewest supplies still holds a negative K. This is the order of the fit's requirements, and it keeps every arc that
  a path through the cell needs, at the cost of low supplies for all of the cell's arcs. An arc that was negative
  only on more supplies is then written on the supplies that remain.
- **Whole arcs.** An arc goes with all of its loads, even where only one load is negative. The unseen judgement, and
  the noise model after it, read T_s between neighbouring loads from the smallest up to the fit load, so an arc
  with a gap in its loads could not be read there.
- **Report.** The left-out arc stands on signoff/pending with its own negative constants and its training error in
  the fit that took it out. The per-temperature summary line names the arcs that its Vth and alpha were fitted
  without.

The last arcs are never all taken out. When every arc that remains holds a negative K, the cell fails as a whole
with FIT_NEGATIVE.

Unseen points
-------------

Each cell and temperature is held to direct ngspice runs at points the fit never saw.

- Supplies run from the lowest to the highest fitted one, with the kit's unseen supplies 1.05 V and 1.5 V where they
  lie between them.
- Slews are 1, 1.5, 2.5, 3.5 and 4 T_n. Loads are the fitted ones and the midpoints between them.
- A point counts unless its supply, slew and load are all fitted ones. T_n at a midpoint load is the point that the
  noise model reads.
- Between two fitted loads, T_s is interpolated linearly in the load from the two loads' fits, as the noise model
  reads it. Such a point counts for both loads.

The worst error of T_s over an arc's unseen points must lie within 5 % or 2 ps, whichever is larger. This is an
accuracy gate. An arc whose worst training or unseen point misses is left out of build/fit/KIT/CELL.tsv and stands on
signoff/pending as ``irvex:left-out:CELL/fit_TEMPERATURE/ARC`` with its error first, such as
``sky130_fd_sc_hd__inv_1/fit_hot/A-Y_fall``. A dropped supply stands as ``CELL/fit_TEMPERATURE/supply_SUPPLY``.

make check holds the fit to the gate with ``irvex pending -fits build/fit/KIT``, which fails on:

- a written row whose worst unseen error exceeds the bound;
- a fit temperature with no written arc at all, where the gate judged nothing;
- an arc or supply of the run that is neither written nor on the list;
- a row on the list for an arc or supply that is written.

A row for a cell or temperature that the run did not fit is judged by ``make fit-grid``, which runs the same check on
its own fit.

Output
------

build/fit/KIT/CELL.tsv holds one row for each arc and load that passed.

================= =============================================================
column            content
================= =============================================================
cell              the cell
related, output   the arc's related pin and output
edge              the output edge, rise or fall
temperature       degrees C
load              F
vth, alpha        the cell's Vth (V) and alpha at that temperature
k1, k2            the arc's and load's K1 and K2 (s V^(alpha - 1))
supplies          the fitted supplies, comma separated
iterations        Levenberg-Marquardt iterations of the cell's fit
rms_share         RMS training error of the cell's fit, as a share of the bound
training_share    worst training error of this arc and load, as a share of the bound
unseen_error      worst unseen error of this arc and load in %, signed
unseen_share      the same as a share of the bound
unseen_vdd        supply of that point (V)
unseen_slew       slew of that point (s)
unseen_load       load of that point (F)
================= =============================================================

CELL.left_out holds each left-out arc and supply with its share, its error in % and its message, and manifest.tsv
holds every arc and supply that the run fitted. ``irvex fit`` prints the thresholds and supplies of each
temperature, then per cell a line with the count of written fits and the worst unseen error, a line per temperature
with Vth and alpha, and a line per left-out part.

Pull-up threshold
-----------------

The sky130_fd_sc_hd pull-up devices are sky130_fd_pr__pfet_01v8_hvt. We take the threshold as the gate-source
voltage at which the drain current is 100 nA times W/L, with the bulk tied to the source. A supply counts as above
the threshold when it exceeds the threshold measured with the drain-source voltage equal to that supply.

``irvex fit`` runs tests/cases/sky130_threshold.sp at each temperature of the fit, with its ``.temp`` line and its list
of drain-source voltages set to the run's, and reads the pfet lines. No threshold is kept in the code. The table
below comes from the same deck as it stands, with ``.temp`` set to each temperature, and also gives the
linear-region threshold at 50 mV::

   OMP_NUM_THREADS=1 ngspice -b tests/cases/sky130_threshold.sp

===================== ====== ====== ====== ====== ====== ====== ======
\|Vds\| (V)           0.05   0.6    0.9    1.2    1.35   1.65   1.8
===================== ====== ====== ====== ====== ====== ====== ======
pfet_01v8_hvt, -40 C  1.031  0.976  0.960  0.945  0.939  0.926  0.920
pfet_01v8_hvt, 27 C   0.893  0.826  0.808  0.792  0.785  0.771  0.765
pfet_01v8_hvt, 125 C  0.699  0.611  0.593  0.576  0.568  0.554  0.547
nfet_01v8, -40 C      0.743  0.692  0.678  0.668  0.664  0.656  0.653
nfet_01v8, 27 C       0.693  0.640  0.626  0.615  0.610  0.602  0.598
nfet_01v8, 125 C      0.632  0.571  0.555  0.543  0.537  0.527  0.523
===================== ====== ====== ====== ====== ====== ====== ======

All values are \|Vgs\| in volts for W 1 um and L 0.15 um on typical devices.

Fit-only supplies
-----------------

The requirements' grid is -40, 27 and 125 C at 0.6, 0.9, 1.2 and 1.8 V. On that grid, -40 C keeps only two supplies
above the pull-up threshold, so every cell would be refused there. At 27 C and 125 C exactly three remain, so the
fitter could never drop a supply after a miss. The sky130A kit file therefore adds 1.35 V and 1.65 V to the fit at
every temperature.

============ ================================== ==========================================
temp (C)     grid supplies above the threshold  with the fit-only supplies
============ ================================== ==========================================
-40          1.2, 1.8                           1.2, 1.35, 1.65, 1.8
27           0.9, 1.2, 1.8                      0.9, 1.2, 1.35, 1.65, 1.8
125          0.9, 1.2, 1.8                      0.9, 1.2, 1.35, 1.65, 1.8
============ ================================== ==========================================

- The fit-only supplies are not Liberty corners, so the locked signoff corners do not change.
- They are never unseen points. An unseen supply counts only between two fitted supplies, so at -40 C only 1.5 V
  remains, because 1.05 V lies below the lowest fitted supply of 1.2 V.
- The -vdd list of the command sets the Liberty corners, and the fit adds the kit's fit-only supplies to it.

CI
--

make check runs ``make alpha-power`` as its step "alpha-power fit" and prints the step's time. It fits xor2_1 and
inv_1, the cells of the parity4 paths, at -40 C and 125 C on the requirements' supplies with the fit-only ones, holds
them to their unseen points, and then judges the run with ``irvex pending -fits build/fit/sky130A``. It does the same
for sg13g2_xor2_1 and sg13g2_inv_1 on the ihp-sg13g2 grid supplies of 0.6 to 1.2 V. That kit has no fit-only
supplies, and its unseen supplies are 0.7, 0.9 and 1.1 V.

Results
-------

The CI fit was run with ``make alpha-power JOBS=8`` on commit 27359d0. It ran 63 decks in 107.5 s of wall time on 8
workers, with 722.6 s of ngspice time summed over the decks. The worst unseen error is signed as the fit's T_s
against ngspice's delay, with its share of the bound in brackets.

====== ========= ======= ======= ============== ============ =================================================
cell   temp (C)  Vth (V) alpha   supplies (V)   arcs written worst unseen error
====== ========= ======= ======= ============== ============ =================================================
inv_1  -40       0.955   1.634   1.35 to 1.8    1 of 2       -4.16 % (0.83), A-Y rise, 1.35 V, 40 ps, 0.604 fF
inv_1  125       0.635   1.761   1.35 to 1.8    1 of 2       -4.50 % (0.90), A-Y rise, 1.35 V, 40 ps, 0.604 fF
xor2_1 -40       1.054   1.439   1.35 to 1.8    3 of 4       +3.59 % (0.72), B-X fall, 1.8 V, 15 ps, 0.5 fF
xor2_1 125       0.767   1.571   1.35 to 1.8    4 of 4       -3.58 % (0.72), B-X rise, 1.8 V, 10 ps, 0.664 fF
====== ========= ======= ======= ============== ============ =================================================

The IHP fit was run with ``make alpha-power KIT=ihp-sg13g2 JOBS=4`` on commit 2b28787, with the fit load of 6 fF
(section "Design"). It ran 66 decks in 215.0 s of wall time on 4 workers, with 857.7 s of ngspice time summed over the
decks. The IHP pull-up thresholds it measured lie between 0.29 and 0.46 V, so every grid supply is fitted.

============= ========= ======= ======= ============== ============ ===============================================
cell          temp (C)  Vth (V) alpha   supplies (V)   arcs written worst unseen error
============= ========= ======= ======= ============== ============ ===============================================
inv_1         -40       0.450   2.183   0.8 to 1.2     1 of 2       +3.93 % (0.75), A-Y fall, 1.0 V, 10 ps, 5.94 fF
inv_1         125       0.362   2.023   0.8 to 1.2     2 of 2       -4.98 % (0.77), A-Y rise, 1.2 V, 10 ps, 5.94 fF
xor2_1        -40       0.449   2.162   0.6 to 1.2     4 of 4       +4.65 % (0.93), A-X rise, 1.0 V, 10 ps, 1.32 fF
xor2_1        125       0.354   2.034   0.6 to 1.2     4 of 4       -3.38 % (0.68), B-X rise, 1.2 V, 10 ps, 5.94 fF
============= ========= ======= ======= ============== ============ ===============================================

xor2_1 keeps every supply down to 0.6 V at both temperatures. inv_1 drops 0.6 V at both, and its rise at -40 C
misses by 7.95 % at 1.2 V and 10 ps, where the bound is the 2 ps floor. The three parts stand on signoff/pending.
The earlier run with loads to 4.486 fF (commit c27e490) left out the same three parts with smaller misses, 1.06, 1.57
and 1.15 of the bound against 1.32, 1.98 and 1.51 now (design review, row 92).

The six cells of the requirements were fitted with ``make fit-grid JOBS=8`` on commit 6c97caa, at -40, 27 and 125 C.
It ran 594 decks in 1889 s of wall time on 8 workers, with 14195 s of ngspice time summed over the decks. Its own
pending step failed, because the run's left-out parts were not yet on signoff/pending and because the pending check
then took a supply at a temperature with no written fit as written. Commit 27359d0 adds the rows and corrects that
rule, and ``irvex pending signoff/pending -fits build/fit-grid/fit/sky130A`` then passes on the run's output.

======= ========= ======= ======= ============== ============ =================================================
cell    temp (C)  Vth (V) alpha   supplies (V)   arcs written worst unseen error
======= ========= ======= ======= ============== ============ =================================================
xor2_1  -40       1.054   1.439   1.35 to 1.8    3 of 4       +3.59 % (0.72), B-X fall, 1.8 V, 15 ps, 0.5 fF
xor2_1  27        0.926   1.513   1.35 to 1.8    4 of 4       -4.28 % (0.86), B-X rise, 1.8 V, 10 ps, 0.664 fF
xor2_1  125       0.767   1.571   1.35 to 1.8    4 of 4       -3.58 % (0.72), B-X rise, 1.8 V, 10 ps, 0.664 fF
a21oi_2 -40       0.981   1.601   1.35 to 1.8    1 of 6       -4.22 % (0.84), A2-Y rise, 1.35 V, 40 ps, 4.38 fF
a21oi_2 27        0.816   1.698   1.35 to 1.8    2 of 6       -4.83 % (0.97), B1-Y rise, 1.35 V, 40 ps, 4.38 fF
a21oi_2 125       0.683   1.664   1.35 to 1.8    4 of 6       -6.22 % (0.94), B1-Y fall, 1.35 V, 40 ps, 0.69 fF
mux2_1  -40       0.985   1.395   1.35 to 1.8    3 of 6       -2.51 % (0.50), S-X rise, 1.35 V, 35 ps, 6.41 fF
mux2_1  27        0.849   1.520   1.2 to 1.8     3 of 6       -2.56 % (0.51), A0-X rise, 1.8 V, 10 ps, 0.706 fF
mux2_1  125       0.777   1.509   1.35 to 1.8    6 of 6       -4.14 % (0.83), A0-X rise, 1.8 V, 10 ps, 1.87 fF
fa_1    -40       0.958   1.404   1.35 to 1.8    3 of 12      -3.13 % (0.63), A-COUT rise, 1.8 V, 10 ps, 0.701 fF
fa_1    27        0.836   1.503   1.2 to 1.8     3 of 12      -2.71 % (0.54), A-COUT rise, 1.8 V, 10 ps, 0.701 fF
fa_1    125       0.772   1.502   1.35 to 1.8    6 of 12      -4.92 % (0.98), A-COUT fall, 1.35 V, 40 ps, 0.701 fF
nor3_4  -40       1.021   1.663   1.35 to 1.8    2 of 6       -2.68 % (0.54), A-Y rise, 1.8 V, 10 ps, 0.7 fF
nor3_4  27        0.877   1.741   1.35 to 1.8    2 of 6       -1.80 % (0.36), A-Y rise, 1.8 V, 10 ps, 4.72 fF
nor3_4  125       0.706   1.757   1.35 to 1.8    4 of 6       -4.82 % (0.96), C-Y rise, 1.35 V, 10 ps, 0.7 fF
inv_8   -40       none    none    none           0 of 2       none, FIT_BOUND with alpha at 3
inv_8   27        none    none    none           0 of 2       none, FIT_BOUND with alpha at 3
inv_8   125       none    none    none           0 of 2       none, FIT_BOUND with alpha at 3
======= ========= ======= ======= ============== ============ =================================================

Every written fit holds its unseen points within the bound, as the gate requires. What misses is left out and
stands on signoff/pending with its error.

- **Falls.** Of the 54 fits of a falling arc at one temperature, 12 were written, against 38 of the 54 rising ones.
  Each cell shares one Vth and alpha between its pull-up and pull-down, and the fall arcs that miss do so mostly at
  1.8 V and 10 ps, where the delay is shortest. a21oi_2 and nor3_4 miss there by 13 to 31 % at -40 C and 27 C, and
  inv_1 by 24 % at -40 C in the CI fit.
- **Negative K.** The mux2_1 falls at -40 C and 27 C were taken out of their cell's fit with a negative K1. So were
  all six fa_1 falls and three of its SUM rises at -40 C and 27 C, and five falls and one SUM rise at 125 C.
- **inv_8.** Its fit ends with alpha on the upper bound of 3 at every temperature, with Vth between 0.24 and 0.59 V,
  so nothing is written for it.
- **Supplies.** 1.2 V is dropped for every cell and temperature except mux2_1 and fa_1 at 27 C, and 0.9 V wherever
  it is fitted. The fits therefore cover 1.35 to 1.8 V, or 1.2 to 1.8 V, and no unseen point at 1.05 V lies within
  them.
