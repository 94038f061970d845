# irvex

irvex characterises standard cells of sky130A (sky130_fd_sc_hd) and ihp-sg13g2 (sg13g2_stdcell) in ngspice 45 at drooped supplies and high temperature, and writes NLDM Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 package with one command, `bin/irvex`. Later releases add the playback of OpenSTA's paths in ngspice and the probability that a short path computes correctly with noise on its nodes.

Every table value and capacitance comes from our own ngspice runs. From the kit's Liberty we read only the header (units, thresholds, derate, templates), each cell's index, pins, functions and arc split.

## Commands

| command | what it does |
|---|---|
| `make lib KIT=sky130A` | the main job: characterises the CI sample and merges one library per corner into build/lib/KIT/CORNER/ |
| `make check` | the tests: tcltest, a fresh characterisation, a Yosys map of tests/cases/parity4.v onto every library written, the pending list and `signoff run` |

The CI sample is sky130_fd_sc_hd__inv_1, inv_8, xor2_1, buf_1 and nand2_1 at tt_025C_1v80, hot_1v2 and cold_1v2. lib/samples/ holds its tt_025C_1v80 library, which `make samples` rebuilds and signoff compares with every fresh build.

Both run as they are on a fresh machine of this project's kind, whose image carries every tool below, and both stop with the tool's name when one is missing. `bash .ci/run` also installs the Debian packages (tcl and make) and then runs `make check`.

`irvex fit` takes the kit, the cells and either named corners or a grid of temperatures and supplies:

```
bin/irvex fit -kit sky130A -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1} -corners {tt_025C_1v80 hot_1v2}
bin/irvex fit -kit sky130A -cells {sky130_fd_sc_hd__inv_1} -temps {-40 125} -vdd {1.2 1.8}
bin/irvex merge -kit sky130A
bin/irvex map -kit sky130A -corners {tt_025C_1v80} -netlist tests/cases/parity4.v
bin/irvex lookup -lib build/lib/sky130A/hot_1v2/irvex_sky130A_hot_1v2.lib -cell sky130_fd_sc_hd__inv_1 -pin Y -related A -table cell_rise -slew 0.1n -load 5f
```

Grid corners are named by temperature (cold for -40 C, room for 27 C, hot for 125 C, hot150 for 150 C) and supply, such as hot_1v2. A corner beyond the models' qualified range is marked as model extrapolation in its library.

## Tools

The project needs these tools of the machine image: tclsh 8.6 with tcltest, ngspice 45, OpenSTA (`sta`), Yosys, the process kits under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off. `make check` runs `signoff run signoff/sky130-ci.toml` on the libraries it has just built, and only a last line of SIGNOFF PASS is signed off. The limits in signoff/*.limits.toml are the specification's locked limits, copied unchanged.

## Open items

signoff/pending lists every part of the requirements that is not built yet and every figure not met. `make check` prints it and fails when an accuracy check stands on it.

## Documents

- doc/characterisation.rst: decks, windows, index and the measured results
- doc/design_review.rst: the review findings with their fixes and covering tests
- doc/fit.rst and doc/noise.rst: the design of the parts not built yet
