KIT ?= sky130A
JOBS ?=
BUILD := build

CELLS_sky130A := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 \
    sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__fa_1
LEFT_OUT_sky130A :=
CORNERS_sky130A := tt_025C_1v80 hot_1v2 cold_1v2
SIGNOFF_sky130A := signoff/sky130-ci.toml
LIMITS_sky130A := signoff/sky130-ci.limits.toml
SAMPLE_CORNER_sky130A := tt_025C_1v80

CELLS_ihp-sg13g2 := sg13g2_inv_1 sg13g2_inv_8 sg13g2_xor2_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor3_2 sg13g2_a21oi_2 sg13g2_mux2_1
LEFT_OUT_ihp-sg13g2 :=
CORNERS_ihp-sg13g2 := typ_1p20V_25C hot_1v0 cold_0v6
SIGNOFF_ihp-sg13g2 := signoff/ihp-sg13g2-ci.toml
LIMITS_ihp-sg13g2 := signoff/ihp-sg13g2-ci.limits.toml
SAMPLE_CORNER_ihp-sg13g2 := typ_1p20V_25C

# make check runs every step below for each kit in turn
KITS := sky130A ihp-sg13g2

# Alpha-power fit of the path cells, over the requirements' supplies and the kit's fit-only ones
FIT_CELLS_sky130A := sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__inv_1
FIT_TEMPS_sky130A := -40 125
FIT_SUPPLIES_sky130A := 0.6 0.9 1.2 1.8
FIT_CELLS_ihp-sg13g2 := sg13g2_xor2_1 sg13g2_inv_1
FIT_TEMPS_ihp-sg13g2 := -40 125
FIT_SUPPLIES_ihp-sg13g2 := 0.6 0.8 1.0 1.2
FITS := $(BUILD)/fit/$(KIT)

# Corner of parity4's playback, one CI corner of each kit
PATH_CORNER_sky130A := hot_1v2
PATH_CORNER_ihp-sg13g2 := hot_1v0

# Wall time of the characterisation against summed ngspice time over the workers plus one model load
SCHEDULING_LIMIT := 1.3

SIDE := $(BUILD)/side
SIDE_NAME := $(KIT)-left-out
SIDE_REPORT := $(BUILD)/signoff/$(SIDE_NAME)/report.json

IRVEX := tclsh bin/irvex
JOBS_OPTION := $(if $(JOBS),-jobs $(JOBS))

# One step of make check, timed
define CHECK_STEP
@printf '\n== %s\n' '$(1)'; date +%s > $(BUILD)/.step
@$(MAKE) --no-print-directory $(2)
@printf '== %s took %s s\n' '$(1)' $$(( $$(date +%s) - $$(cat $(BUILD)/.step) ))
endef

.PHONY: lib fit merge side check kit-check test signoff samples map path noise pending tools packages benchmark alpha-power

lib: tools fit merge

# gnuplot draws the error histograms and is not on the machine image, so the tests install it from Debian, and
# patch too, which applies the planted faults. tests/erf.test reads scipy through Debian's interpreter, because the
# python3 first on PATH may be another one without it.
packages:
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot (Debian package gnuplot-nox)"; exit 1; }
	@command -v patch >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch >/dev/null; }
	@command -v patch >/dev/null || { echo "missing tool: patch (Debian package patch)"; exit 1; }
	@/usr/bin/python3 -c 'import scipy' 2>/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-scipy >/dev/null; }
	@/usr/bin/python3 -c 'import scipy' 2>/dev/null || { echo "missing package: scipy for /usr/bin/python3 (Debian package python3-scipy)"; exit 1; }

# The machine image carries these; a missing one stops the job here with its name.
tools:
	@for tool in tclsh ngspice sta yosys signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }

fit:
	$(IRVEX) fit -kit $(KIT) -cells {$(CELLS_$(KIT))} -corners {$(CORNERS_$(KIT))} $(JOBS_OPTION)

merge:
	$(IRVEX) merge -kit $(KIT) -corners {$(CORNERS_$(KIT))}

alpha-power: tools
	$(IRVEX) fit -kit $(KIT) -cells {$(FIT_CELLS_$(KIT))} -temps {$(FIT_TEMPS_$(KIT))} -vdd {$(FIT_SUPPLIES_$(KIT))} \
	    -models alpha-power $(JOBS_OPTION)

# The committed sample is rebuilt by every CI run; signoff's rebuilt check compares the two.
samples: merge
	cp $(BUILD)/lib/$(KIT)/$(SAMPLE_CORNER_$(KIT))/irvex_$(KIT)_$(SAMPLE_CORNER_$(KIT)).lib lib/samples/

benchmark:
	$(IRVEX) benchmark -kit $(KIT) -limit $(SCHEDULING_LIMIT)

map:
	$(IRVEX) map -kit $(KIT) -corners {$(CORNERS_$(KIT))} -netlist tests/cases/parity4.v

path:
	$(IRVEX) path -kit $(KIT) -netlist tests/cases/parity4.v -corner $(PATH_CORNER_$(KIT)) $(JOBS_OPTION)

# The analytic p of parity4 at the kit's default noise corner, the corner of path above
noise:
	$(IRVEX) noise -analytic -kit $(KIT) -path parity4 -sigma {0.15 0.2 0.25} -tn 10p

# Left-out cells are still characterised apart from the library, and signoff's arcs check judges them there.
# That run fails while they miss, so only its report counts. A configuration error (exit 2) stops the step.
side:
ifneq ($(strip $(LEFT_OUT_$(KIT))),)
	$(IRVEX) fit -kit $(KIT) -cells {$(LEFT_OUT_$(KIT))} -corners {$(CORNERS_$(KIT))} -build $(SIDE) $(JOBS_OPTION)
	$(IRVEX) merge -kit $(KIT) -corners {$(CORNERS_$(KIT))} -build $(SIDE)
	@{ printf 'include = "%s"\nname = "%s"\n' $(LIMITS_$(KIT)) $(SIDE_NAME); \
	  for corner in $(CORNERS_$(KIT)); do \
	    printf '\n[[corner]]\nname = "%s"\nlib = ["%s/lib/$(KIT)/%s/irvex_$(KIT)_%s.lib"]\n' $$corner $(SIDE) $$corner $$corner; \
	  done; \
	  printf '\n[library]\ncells = [%s]\n' "$$(printf '"%s", ' $(LEFT_OUT_$(KIT)) | sed 's/, $$//')"; } > $(SIDE)/$(SIDE_NAME).toml
	signoff run $(SIDE)/$(SIDE_NAME).toml --only arcs; test $$? -le 1
else
	@echo "no cell of the $(KIT) sample is left out"
endif

pending:
	$(IRVEX) pending signoff/pending -configuration $(SIGNOFF_$(KIT)) -kit $(KIT) -corners {$(CORNERS_$(KIT))} \
	    -cells {$(CELLS_$(KIT)) $(LEFT_OUT_$(KIT))} $(if $(strip $(LEFT_OUT_$(KIT))),-report $(SIDE_REPORT)) -fits $(FITS)

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(SIGNOFF_$(KIT)) | tee $(BUILD)/signoff-$(KIT).txt
	@tail -n 1 $(BUILD)/signoff-$(KIT).txt | grep -q '^SIGNOFF PASS' || { echo "signoff did not pass: $$(tail -n 1 $(BUILD)/signoff-$(KIT).txt)"; exit 1; }

check: tools packages
	@mkdir -p $(BUILD)
	$(call CHECK_STEP,tcltest,test)
	@for kit in $(KITS); do $(MAKE) --no-print-directory kit-check KIT=$$kit || exit 1; done
	@for kit in $(KITS); do printf '%s: ' $$kit; tail -n 1 $(BUILD)/signoff-$$kit.txt; done

kit-check:
	$(call CHECK_STEP,characterisation $(KIT),lib)
	$(call CHECK_STEP,benchmark $(KIT),benchmark)
	$(call CHECK_STEP,left-out cells $(KIT),side)
	$(call CHECK_STEP,alpha-power fit $(KIT),alpha-power)
	$(call CHECK_STEP,yosys map $(KIT),map)
	$(call CHECK_STEP,irvex path $(KIT),path)
	$(call CHECK_STEP,irvex noise $(KIT),noise)
	$(call CHECK_STEP,pending $(KIT),pending)
	$(call CHECK_STEP,signoff $(KIT),signoff)

# INDEX STUDY
# The CI sample on an index split once more than the written one, with the written index interpolated at the
# new points. It takes tens of minutes of ngspice, so make check leaves it out.
INDEX_STUDY := $(BUILD)/index-study

.PHONY: index-study hold-study history-study

index-study: tools
	$(IRVEX) fit -kit $(KIT) -cells {$(CELLS_$(KIT))} -corners {$(CORNERS_$(KIT))} -refine 1 -build $(INDEX_STUDY) $(JOBS_OPTION)
	$(IRVEX) merge -kit $(KIT) -corners {$(CORNERS_$(KIT))} -build $(INDEX_STUDY)
	@status=0; for corner in $(CORNERS_$(KIT)); do \
	  $(IRVEX) index -lib $(INDEX_STUDY)/lib/$(KIT)/$$corner/irvex_$(KIT)_$$corner.lib || status=1; \
	done; exit $$status

# HOLD STUDY
# One grid point per corner (53.1 ps, the third load) from the DC point and after holds of 1, 10 and 100 ns, beside
# the written library, so make lib comes first. A 100 ns hold steps at the edge's step and takes about a minute.
HOLDS := 1e-9 1e-8 1e-7
HOLD_POINT := -corners {$(CORNERS_$(KIT))} -slew 4 -load 2 -holds {$(HOLDS)} $(JOBS_OPTION)
HOLD_ARCS_sky130A := "-cell sky130_fd_sc_hd__nor3_4 -pin A -edge rise" \
    "-cell sky130_fd_sc_hd__xor2_1 -pin B -sense negative_unate -edge rise" \
    "-cell sky130_fd_sc_hd__a21oi_2 -pin A1 -edge rise" \
    "-cell sky130_fd_sc_hd__fa_1 -pin A -output SUM -sense positive_unate -edge rise"

HOLD_ARCS_ihp-sg13g2 := "-cell sg13g2_nor3_2 -pin A -edge rise" \
    "-cell sg13g2_xor2_1 -pin B -sense negative_unate -edge rise" \
    "-cell sg13g2_a21oi_2 -pin A1 -edge rise"

hold-study: tools
	@test -n '$(strip $(HOLD_ARCS_$(KIT)))' || { echo "no hold arcs are set for $(KIT)"; exit 1; }
	@for arc in $(HOLD_ARCS_$(KIT)); do \
	  $(IRVEX) hold -kit $(KIT) $$arc $(HOLD_POINT) || exit 1; \
	done

# BENCH HISTORY
# The sign-off bench's decks from the last make check, read for the history before each edge
BENCH := $(BUILD)/signoff/$(basename $(notdir $(SIGNOFF_$(KIT))))/models

history-study:
	$(IRVEX) history -bench $(BENCH)

# DROOP GRID
# The requirements' cells over the droop grid of temperatures and supplies, then at the 150 C corner (model
# extrapolation) and the kit's corners, all judged by the kit's full configuration. sky130A leaves ss_100C_1v60 out of
# signoff/sky130.toml, and ihp-sg13g2 runs all three of its kit corners.
# A fit that fails a cell exits 3 and leaves the cell out of its corner, so the target goes on to the judgement.
# The whole target takes hours of ngspice, so make check leaves it out.
REQUIRED_sky130A := sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__fa_1 \
    sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__inv_8
GRID_TEMPS_sky130A := -40 27 125
GRID_SUPPLIES_sky130A := 0.6 0.9 1.2 1.8
GRID_CORNERS_sky130A := hot150_1v8 tt_025C_1v80 ff_n40C_1v95
GRID_SIGNOFF_sky130A := signoff/sky130.toml
# Cells whose models miss at a grid corner, as CELL/CORNER, each with its row on signoff/pending
GRID_LEFT_OUT_sky130A := sky130_fd_sc_hd__xor2_1/cold_0v6 sky130_fd_sc_hd__a21oi_2/cold_0v6 sky130_fd_sc_hd__mux2_1/cold_0v6 \
    sky130_fd_sc_hd__fa_1/cold_0v6 sky130_fd_sc_hd__nor3_4/cold_0v6 sky130_fd_sc_hd__inv_8/cold_0v9
REQUIRED_ihp-sg13g2 := sg13g2_xor2_1 sg13g2_a21oi_2 sg13g2_mux2_1 sg13g2_nor3_2 sg13g2_inv_8
GRID_TEMPS_ihp-sg13g2 := -40 27 125
GRID_SUPPLIES_ihp-sg13g2 := 0.6 0.8 1.0 1.2
GRID_CORNERS_ihp-sg13g2 := hot150_1v2 typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
GRID_SIGNOFF_ihp-sg13g2 := signoff/ihp-sg13g2.toml
GRID_LEFT_OUT_ihp-sg13g2 :=
# The grid of ihp-sg13g2 builds Liberty alone. Its alpha-power fit over the grid is not run yet (signoff/pending).
GRID_MODELS_ihp-sg13g2 := -models liberty
GRID_BUILD := $(BUILD)/grid
GRID_REPORT := $(BUILD)/signoff/$(basename $(notdir $(GRID_SIGNOFF_$(KIT))))/report.json

.PHONY: grid grid-fit grid-signoff

grid:
	$(MAKE) --no-print-directory grid-fit
	$(MAKE) --no-print-directory grid-signoff

grid-fit: tools
	$(IRVEX) fit -kit $(KIT) -cells {$(REQUIRED_$(KIT))} -temps {$(GRID_TEMPS_$(KIT))} -vdd {$(GRID_SUPPLIES_$(KIT))} \
	    $(GRID_MODELS_$(KIT)) -build $(GRID_BUILD) $(JOBS_OPTION); status=$$?; test $$status -eq 0 -o $$status -eq 3
	$(IRVEX) fit -kit $(KIT) -cells {$(REQUIRED_$(KIT))} -corners {$(GRID_CORNERS_$(KIT))} -build $(GRID_BUILD) $(JOBS_OPTION); \
	    status=$$?; test $$status -eq 0 -o $$status -eq 3

# SIGNOFF OPEN is the verdict while a left-out cell or corner stands on signoff/pending, and anything else stops the
# target before the histograms are written from the report.
grid-signoff: tools packages
	$(IRVEX) merge -kit $(KIT) -build $(GRID_BUILD) -left-out {$(GRID_LEFT_OUT_$(KIT))}
	signoff run $(GRID_SIGNOFF_$(KIT)) | tee $(BUILD)/signoff-$(KIT)-grid.txt
	@tail -n 1 $(BUILD)/signoff-$(KIT)-grid.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || \
	    { echo "grid signoff did not pass: $$(tail -n 1 $(BUILD)/signoff-$(KIT)-grid.txt)"; exit 1; }
	$(IRVEX) histogram -kit $(KIT) -report $(GRID_REPORT) -out doc -run "make grid on commit $$(git describe --always --dirty)"

# ALPHA-POWER FIT OF THE REQUIRED CELLS
# The six required cells at the three temperatures of the grid. It takes about half an hour of ngspice on 8 cores,
# so make check leaves it out. The pending check then judges the list's fit rows against this run alone.
FIT_GRID_BUILD := $(BUILD)/fit-grid

.PHONY: fit-grid

fit-grid: tools
	$(IRVEX) fit -kit $(KIT) -cells {$(REQUIRED_$(KIT))} -temps {$(GRID_TEMPS_$(KIT))} -vdd {$(GRID_SUPPLIES_$(KIT))} \
	    -models alpha-power -build $(FIT_GRID_BUILD) $(JOBS_OPTION)
	$(IRVEX) pending signoff/pending -fits $(FIT_GRID_BUILD)/fit/$(KIT)
