# irvex

irvex characterises standard cells of sky130A (sky130_fd_sc_hd) and ihp-sg13g2 (sg13g2_stdcell) side by side in ngspice 45 at drooped supplies and high temperature, and writes NLDM Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 package with one command, `bin/irvex`. It also times a short path with OpenSTA on our own Liberty and plays it back in ngspice, and predicts by the first document's method the probability that a short path computes correctly with noise on its nodes (`irvex noise -analytic`). The playback of that noise in ngspice comes in a later release.

Every table value and capacitance comes from our own ngspice runs. From the kit's Liberty we read only the header (units, thresholds, derate, templates), each cell's index, pins, functions and arc split.

## Commands

| command | what it does |
|---|---|
| `make lib KIT=sky130A` | the main job: characterises the CI sample of a kit (`KIT=ihp-sg13g2` for the other) and merges one library per corner into build/lib/KIT/CORNER/ |
| `make check` | the tests: tcltest, then for each kit in turn a fresh characterisation with its scheduling benchmark, the side build of any left-out cell, the alpha-power fit of the path cells, a Yosys map of tests/cases/parity4.v onto every library written, `irvex path` and `irvex noise -analytic` on parity4, the pending check and `signoff run` |

## Kits

| kit | cells | CI corners | CI configuration |
|---|---|---|---|
| sky130A | sky130_fd_sc_hd__ inv_1, inv_8, xor2_1, buf_1, nand2_1, nor3_4, a21oi_2, mux2_1, fa_1 | tt_025C_1v80, hot_1v2, cold_1v2 | signoff/sky130-ci.toml |
| ihp-sg13g2 | sg13g2_ inv_1, inv_8, xor2_1, buf_1, nand2_1, nor3_2, a21oi_2, mux2_1 | typ_1p20V_25C, hot_1v0, cold_0v6 | signoff/ihp-sg13g2-ci.toml |

The cells above are each kit's CI sample. buf_1 and nand2_1 are there for the Yosys map, and inv_1 for the paths. sg13g2_stdcell has no nor3_4, so nor3_2 stands in for it, and it has no full adder, so the full-adder study runs on sky130A alone. The IHP decks load the kit's PSP models through its own .spiceinit, which each deck folder gets a copy of, and ngspice runs with PDK=ihp-sg13g2 whatever the shell sets. lib/samples/ holds the typical library of each kit (tt_025C_1v80 and typ_1p20V_25C), which `make samples KIT=...` rebuilds and signoff compares with every fresh build.

Both run as they are on a fresh machine of this project's kind, whose image carries every tool below but gnuplot and scipy, and both stop with the tool's name when one is missing. `make check` installs Debian's gnuplot-nox first when gnuplot is not on PATH, because its tests draw a histogram, Debian's patch when it is missing, because the tests apply their planted faults with it, and Debian's python3-scipy when /usr/bin/python3 cannot import scipy, because tests/erf.test compares our erf with it. `bash .ci/run` also installs the Debian packages (tcl, tcllib, make, patch, gnuplot-nox and python3-scipy) and then runs `make check`.

`irvex fit` takes the kit, the cells and either named corners or a grid of temperatures and supplies:

```
bin/irvex fit -kit sky130A -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1} -corners {tt_025C_1v80 hot_1v2}
bin/irvex fit -kit sky130A -cells {sky130_fd_sc_hd__inv_1} -temps {-40 125} -vdd {1.2 1.8}
bin/irvex fit -kit sky130A -cells {sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__inv_1} -temps {-40 125} -vdd {0.6 0.9 1.2 1.8} -models alpha-power
bin/irvex merge -kit sky130A
bin/irvex benchmark -kit sky130A -limit 1.3
bin/irvex pending signoff/pending -configuration signoff/sky130-ci.toml -kit sky130A -corners {tt_025C_1v80 hot_1v2 cold_1v2} -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor3_4}
bin/irvex map -kit sky130A -corners {tt_025C_1v80} -netlist tests/cases/parity4.v
bin/irvex path -kit ihp-sg13g2 -netlist tests/cases/parity4.v -corner hot_1v0
bin/irvex lookup -lib build/lib/sky130A/hot_1v2/irvex_sky130A_hot_1v2.lib -cell sky130_fd_sc_hd__inv_1 -pin Y -related A -table cell_rise -slew 0.1n -load 5f
bin/irvex histogram -kit sky130A -report build/signoff/sky130/report.json -out doc -run "make grid on commit 86e63d1"
```

`irvex fit` plans its decks before it runs them. An arc deck covers one related pin and one output. A deck with more transients than its share of the run (all transients over the workers, each counted by its cell's weight in the kit file) is split into pieces by input-slew rows, and the pieces run longest first. It prints a line as each deck ends, with the count done of the round's total. At each corner it extends the input slews past the kit's index until they reach every output slew of the run's cells, in further rounds of decks that cover the new rows only. At the end the command prints the summed ngspice time, the wall time and the scheduling ratio, which is the wall time over the summed time per worker plus one model load. `irvex benchmark` holds the last fit's ratio to a limit, and `make check` fails when it exceeds the limit set in the Makefile (`SCHEDULING_LIMIT`).

With `-temps` and `-vdd` the command also fits the alpha-power delay of equation (3) in "Analysis of probability and energy of nanometre CMOS circuits in presence of noise", T_s = K1 t_in + K2 Vdd / (Vdd - Vth)^alpha, with Vth and alpha per cell and temperature and K1 and K2 per arc and load. `-models` picks what is built, `liberty`, `alpha-power` or both, and `-models alpha-power` runs the fit alone. The fit finds the supplies above the pull-up threshold with a DC run at each temperature, adds the kit's fit-only supplies (1.35 and 1.65 V on sky130A, none on ihp-sg13g2), and holds every fit to direct runs at supplies, slews and loads that it never saw. It writes build/fit/KIT/CELL.tsv, a row for each arc and load that passed, and prints a line per cell. The design and the results are in the alpha-power fit note (doc/fit.rst). `make check` fits xor2_1 and inv_1 of each kit at -40 and 125 C (`make alpha-power`), and `make fit-grid` fits the six required cells at -40, 27 and 125 C outside `make check`.

`make grid` (sky130A unless `KIT=ihp-sg13g2` is given) runs the requirements' first command, the six required cells (xor2_1, a21oi_2, mux2_1, fa_1, nor3_4 and inv_8) over the droop grid of -40, 27 and 125 C by 0.6, 0.9, 1.2 and 1.8 V, then the same cells at hot150_1v8 (model extrapolation), tt_025C_1v80 and ff_n40C_1v95, all under build/grid. That command fits the alpha-power delay of those cells too, into build/grid/fit. It merges the libraries, runs `signoff run signoff/sky130.toml`, which judges every corner of the full specification, and writes the error histograms of doc/ with `irvex histogram`. A cell that fails its fit is left out of that corner's library and printed. ss_100C_1v60 is left out of that configuration while its median error against the kit's tables misses the bound (characterisation note, section "Droop grid"). The target takes hours and runs outside `make check`. `make grid KIT=ihp-sg13g2` runs sg13g2_xor2_1, a21oi_2, mux2_1, nor3_2 and inv_8 over -40, 27 and 125 C by 0.6, 0.8, 1.0 and 1.2 V, then at hot150_1v2 (model extrapolation), typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, and judges them by signoff/ihp-sg13g2.toml. It builds Liberty only, because the alpha-power fit of that kit is not built yet.

`irvex path` maps a kit-neutral netlist onto the kit's cells, times it with OpenSTA on our own library of one corner, writes each of the two worst paths from the chain's input with write_path_spice and plays them back in ngspice. It also plays a deck of the whole mapped netlist and reads the SDF back into a fresh OpenSTA. It needs the corner's library under build/lib and names the `irvex fit` and `irvex merge` commands that build it when it is missing. Each check has its bound in the path playback note, and the command exits non-zero when one misses. `make check` runs it on sky130A at hot_1v2 and on ihp-sg13g2 at hot_1v0. This is what the IHP run printed on the libraries of `make lib` at commit 944234f (the path playback note has both kits):

```
$ bin/irvex path -kit ihp-sg13g2 -netlist tests/cases/parity4.v -corner hot_1v0
parity4 on ihp-sg13g2 at hot_1v0, input transition 96.6 ps, output load 4 fF

a0 rise to y fall
  stage          cell    edge      STA ps  SPICE ps    error  STA arr ps SPICE arr ps    error
  u_xor1/X       xor2_1  rise      175.18    168.14   +4.19%      175.18      168.15   +4.18%
  u_xor2/X       xor2_1  rise      180.69    181.83   -0.63%      355.87      349.98   +1.68%
  u_xor3/X       xor2_1  rise      163.29    162.36   +0.57%      519.16      512.35   +1.33%
  u_inv1/Y       inv_1   fall       61.54     55.79  +10.30%      580.70      568.15   +2.21%
  u_inv2/Y       inv_1   rise       42.40     42.37   +0.08%      623.10      610.52   +2.06%
  u_inv3/Y       inv_1   fall       38.81     39.71   -2.28%      661.91      650.23   +1.80%
  u_inv4/Y       inv_1   rise       38.73     38.51   +0.57%      700.64      688.75   +1.73%
  u_inv5/Y       inv_1   fall       39.65     45.64  -13.11%      740.29      734.38   +0.80%
  whole path: STA 740.29 ps, SPICE 734.38 ps, error +0.80 % (bound 10 %): pass
  whole mapped netlist: SPICE 734.35 ps, -0.004 % from the played-back deck (bound 1 %): pass
  after read_sdf: STA 740.295 ps, +0.0001 % (bound 0.1 %): pass

a0 fall to y rise
  stage          cell    edge      STA ps  SPICE ps    error  STA arr ps SPICE arr ps    error
  u_xor1/X       xor2_1  fall      175.25    170.81   +2.60%      175.25      170.82   +2.59%
  u_xor2/X       xor2_1  fall      172.98    159.54   +8.43%      348.23      330.37   +5.41%
  u_xor3/X       xor2_1  fall      163.60    148.66  +10.05%      511.83      479.03   +6.85%
  u_inv1/Y       inv_1   rise       57.65     43.76  +31.74%      569.49      522.80   +8.93%
  u_inv2/Y       inv_1   fall       41.27     39.82   +3.65%      610.76      562.62   +8.56%
  u_inv3/Y       inv_1   rise       38.92     38.40   +1.36%      649.68      601.02   +8.10%
  u_inv4/Y       inv_1   fall       38.51     39.44   -2.36%      688.19      640.46   +7.45%
  u_inv5/Y       inv_1   rise       40.04     44.83  -10.70%      728.23      685.30   +6.26%
  whole path: STA 728.23 ps, SPICE 685.30 ps, error +6.26 % (bound 10 %): pass
  whole mapped netlist: SPICE 685.27 ps, -0.004 % from the played-back deck (bound 1 %): pass
  after read_sdf: STA 728.224 ps, -0.0001 % (bound 0.1 %): pass

every arc delay read back from the SDF within 0.1 %
```

`irvex noise -analytic` gives the probability p that a netlist computes correctly with Gaussian noise of RMS sigma on each evaluation node, for each sigma of `-sigma` and the noise sample period `-tn`. It filters each gate input's noise with equation (3) of the first document, using T_s from a passing alpha-power fit where one covers the point and else from the corner's library, derives each cell's probabilistic truth table from its Liberty function, and propagates p over the gates in topological order. Without `-kit` it runs both kits at their default noise corners (sky130A hot_1v2, ihp-sg13g2 hot_1v0). It needs the corner's library under build/lib, and reads build/fit/KIT when `make alpha-power` has written it. Without `-analytic` it stops with an error naming the pending row of the ngspice playback, which is not built yet. The noise note (doc/noise.rst) gives the method, the report's columns, the hand calculations the tests hold it to, and the figures of both kits:

```
bin/irvex noise -analytic -path parity4 -sigma {0.15 0.2 0.25} -tn 10p
bin/irvex noise -analytic -kit ihp-sg13g2 -corner hot_1v0 -netlist tests/cases/shuffled.v -sigma 0.2 -tn 10p
```

Three studies run outside `make check`. `make index-study` characterises the CI sample on an index split once more than the written one (`irvex fit -refine 1`) and runs `irvex index`, which interpolates the written index at the new points against the arcs bound. `make hold-study` runs `irvex hold`, which plays one point of nor3_4, xor2_1, a21oi_2 and fa_1 per corner from the DC point and after holds of 1, 10 and 100 ns, beside the written library. `make history-study` runs `irvex history` on the sign-off bench's decks that the last `make check` left, and fails unless every edge there starts from the DC point as ours do. Their figures are in the characterisation note (sections "Index" and "History before each edge").

Grid corners are named by temperature (cold for -40 C, room for 27 C, hot for 125 C, hot150 for 150 C) and supply, such as hot_1v2. A corner beyond the models' qualified range is marked as model extrapolation in its library.

## Tools

The project needs these tools of the machine image: tclsh 8.6 with tcltest and tcllib (json), ngspice 45, OpenSTA (`sta`), Yosys, the process kits under `$PDK_ROOT`, and `signoff`. The histograms are drawn with gnuplot (Debian's gnuplot-nox), and tests/erf.test reads scipy through /usr/bin/python3 (Debian's python3-scipy).

`signoff` is the project's sign-off. `make check` runs `signoff run signoff/sky130-ci.toml` and `signoff run signoff/ihp-sg13g2-ci.toml` on the libraries it has just built, and only a last line of SIGNOFF PASS is signed off. The limits in signoff/*.limits.toml are the specification's locked limits, copied unchanged.

## Open items

signoff/pending lists every part of the requirements that is not built yet and every figure not met. `make check` prints it through `irvex pending`, which fails on:

- a row that names an accuracy gate (arcs, kit median, extracted median, unseen points, whole paths, noise p) by its signoff check, its goal or one of its tcltest cases marked with the `gate` constraint, whatever the row's prefix or words;
- a "not built yet" row of a gate that is built;
- a left-out part that is in its merged library, that gives no measured error, or that signoff now passes in the side build;
- a cell and corner of the run that is missing from its merged library with no row that leaves it out;
- a present row of another configuration (`-configuration` names the run's own) that does not fit that configuration's file: a corner there without a lib stands only as "not built yet", and a cell row gives its measured error at a corner with a lib;
- a fit of the alpha-power run (`-fits build/fit/KIT`) whose written row misses the bound at its unseen points, a fit temperature with no written arc, an arc or supply of that run that is neither written nor listed as irvex:left-out:CELL/fit_TEMPERATURE/ARC or CELL/fit_TEMPERATURE/supply_SUPPLY, and a listed one that is written;
- a row of ours that neither says "not built yet", starts with "tool:", nor has the form irvex:left-out:CELL/CORNER[/ARC].

`make check` runs the pending check once for each kit. A left-out cell or fit of a cell that another kit's netlist holds stands in that run, because the other kit's run judges it, and a cell that no kit's netlist holds fails.

The tcltest step runs every file of tests/ through `tclsh tests/all.tcl`, and `tclsh tests/all.tcl -file NAME.test` runs the files named alone, with the same summary and the same treatment of listed misses. A failing case of ours that is listed in signoff/pending as test:FILE:NAME is printed as a listed miss and does not fail the step, and a listed case that now passes does.

A tcltest case that implements a gate carries `-constraints gate`, and its file sets `testConstraint gate 1`. A cell of the CI sample whose model misses goes into `LEFT_OUT_KIT` in the Makefile and onto the list as irvex:left-out:CELL/CORNER with its error. `make side` still characterises it under build/side and runs `signoff run --only arcs` on it there, and the pending check prints that fresh error beside its row.

## Documents

- doc/characterisation.rst: decks, windows, index and the measured results
- doc/design_review.rst: the review findings with their fixes and covering tests
- doc/fit.rst: the alpha-power fit, its supplies and its measured results
- doc/noise.rst: the noise model, its analytic half as built with its results, and the design of the playback and the full-adder study
- doc/path.rst: the playback of OpenSTA's paths in ngspice, its checks and its results
