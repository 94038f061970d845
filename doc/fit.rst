Alpha-power fit
===============

The alpha-power fit of irvex fit is not built in this release, which characterises cells and writes their Liberty
only. This note gives the fit's design and the supply rules that sky130A needs at every temperature of the
requirements' grid.

Design
------

For each arc (input and output edge), temperature and load we fit the delay model of equation (3) in "Analysis of
probability and energy of nanometre CMOS circuits in presence of noise",

::

   T_s = K1 * t_in + K2 * V_dd / (V_dd - Vth)^alpha

with t_in the input transition. The noise model reads T_s at t_in = T_n, so the fit covers only that region.

- Input transitions run from T_n to 4 T_n, and the index gains a point at T_n.
- Loads run over every index point up to the largest load that a path instance drives.
- Supplies are those of the temperature that lie above the pull-up threshold.
- Vth and alpha come from a count-limited grid search followed by Levenberg-Marquardt. K1 and K2 are solved by
  linear least squares at each step.
- The fit starts from every supply and drops the lowest while it misses, down to three supplies. A temperature
  with fewer than three supplies is refused with a named error, because Vth and alpha are not determined by one or
  two.

A fit fails, and nothing is written for it, when the iteration count reaches its limit, when Vth or alpha lies on a
bound, when the normal matrix is singular or when any K is negative. The bounds are:

========= ================================== =====
parameter lower                              upper
========= ================================== =====
Vth       0.05 V                             0.95 of the lowest fitted supply
alpha     1.0                                3.0
========= ================================== =====

The fit is held to points that it never saw. We run the cells directly at supplies, slews and loads between the
fitted ones, and the worst error of the fitted T_s must lie within the specification's bound of 5 % or 2 ps,
whichever is larger. An arc, temperature and supply range whose fit misses is left out of build/fit and stands on
signoff/pending by name with its worst error. build/fit/KIT/CELL.tsv holds one row for each fit.

Pull-up threshold
-----------------

The sky130_fd_sc_hd pull-up devices are sky130_fd_pr__pfet_01v8_hvt. We take the threshold as the gate-source
voltage at which the drain current is 100 nA times W/L, with the bulk tied to the source. A supply counts as above
the threshold when it exceeds the threshold measured with the drain-source voltage equal to that supply. The table
also gives the linear-region threshold at 50 mV, which is about 0.89 V at 27 C.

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

All values are \|Vgs\| in volts for W 1 um and L 0.15 um on typical devices. They come from a single-device ngspice
run of tests/cases/sky130_threshold.sp, with ``.temp`` set to each temperature::

   OMP_NUM_THREADS=1 ngspice -b tests/cases/sky130_threshold.sp

Comparing every supply with the 50 mV threshold instead gives the same lists below.

Fit-only supplies
-----------------

The requirements' grid is -40, 27 and 125 C at 0.6, 0.9, 1.2 and 1.8 V. On that grid, -40 C keeps only two supplies
above the pull-up threshold, so every cell would be refused there. At 27 C and 125 C exactly three remain, so the
fitter could never drop a supply after a miss.

The sky130A kit file therefore adds 1.35 V and 1.65 V to the fit grid at every temperature.

============ ================================== ==========================================
temp (C)     grid supplies above the threshold  with the fit-only supplies
============ ================================== ==========================================
-40          1.2, 1.8                           1.2, 1.35, 1.65, 1.8
27           0.9, 1.2, 1.8                      0.9, 1.2, 1.35, 1.65, 1.8
125          0.9, 1.2, 1.8                      0.9, 1.2, 1.35, 1.65, 1.8
============ ================================== ==========================================

The lowest supply is the marginal one. At 27 C, 0.9 V clears the threshold by 92 mV at 0.9 V drain bias and by only
7 mV at 50 mV. At 125 C, 0.6 V falls 11 mV short, so it stays out of the fit.

- The fit-only supplies are characterised over the fit's slews and loads only. They are not Liberty corners, so the
  locked signoff corners do not change.
- They are never used as unseen points. The unseen supplies stay 1.05 V and 1.5 V, and an unseen supply counts only
  where it lies between two fitted supplies. At -40 C that leaves 1.5 V, because 1.05 V lies below the lowest fitted
  supply of 1.2 V.
- irvex fit decides which supplies are above the threshold from the same DC run at each temperature, not from
  figures kept in the code.
- The -vdd list of the command sets the Liberty corners. The fit-only supplies come from the kit file and are added
  to it for the fit.

CI
--

The CI sample fits the path cells (xor2_1 and inv_1) at 125 C on 0.9, 1.2, 1.35, 1.65 and 1.8 V, and at -40 C on
1.2, 1.35, 1.65 and 1.8 V, with the unseen supplies between them. A refusal for too few supplies is an error of the
run and never a pending row, so CI fails when a temperature of the sample cannot be fitted.

At -40 C and 1.2 V the cells switch in nanoseconds. tests/cases/fa1_settle.sp, the deck behind the delay table of
"irvex noise" (section "Corner"), run with ``.temp`` -40 and ``vdd`` 1.2, gives 0.18 to 1.57 ns for xor2_1 A to X and
0.70 to 2.12 ns for fa_1 from A, each with a 10 fF load. The -40 C transients therefore cost about as much as the
125 C ones.

We allow the fit and its unseen points at -40 C and 125 C 2 minutes of CI wall time on 8 cores. This is an estimate,
scaled from the summed ngspice time of the five-cell CI sample of the first landing (1011 s over 3 corners), a run
that is not kept. The -40 C fit has four fitted supplies and one unseen supply against five and two at 125 C, so we
expect it to take less time than the 125 C fit. make check prints the measured time.
