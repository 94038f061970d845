KIT ?= sky130A
JOBS ?=
BUILD := build

CELLS_sky130A := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_4
LEFT_OUT_sky130A :=
CORNERS_sky130A := tt_025C_1v80 hot_1v2 cold_1v2
SIGNOFF_sky130A := signoff/sky130-ci.toml
LIMITS_sky130A := signoff/sky130-ci.limits.toml
SAMPLE_sky130A := irvex_sky130A_tt_025C_1v80.lib

SIDE := $(BUILD)/side
SIDE_NAME := $(KIT)-left-out
SIDE_REPORT := $(BUILD)/signoff/$(SIDE_NAME)/report.json

IRVEX := tclsh bin/irvex
JOBS_OPTION := $(if $(JOBS),-jobs $(JOBS))
STEP = @printf '\n== %s\n' '$(1)'; date +%s > $(BUILD)/.step
TIME = @printf '== %s took %s s\n' '$(1)' $$(( $$(date +%s) - $$(cat $(BUILD)/.step) ))

.PHONY: lib fit merge side check test signoff samples map pending tools

lib: tools fit merge

# The machine image carries these; a missing one stops the job here with its name.
tools:
	@for tool in tclsh ngspice sta yosys signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }

fit:
	$(IRVEX) fit -kit $(KIT) -cells {$(CELLS_$(KIT))} -corners {$(CORNERS_$(KIT))} $(JOBS_OPTION)

merge:
	$(IRVEX) merge -kit $(KIT) -corners {$(CORNERS_$(KIT))}

# The committed sample is rebuilt by every CI run; signoff's rebuilt check compares the two.
samples: merge
	cp $(BUILD)/lib/$(KIT)/tt_025C_1v80/$(SAMPLE_$(KIT)) lib/samples/

map:
	$(IRVEX) map -kit $(KIT) -corners {$(CORNERS_$(KIT))} -netlist tests/cases/parity4.v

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
	$(IRVEX) pending signoff/pending -kit $(KIT) -corners {$(CORNERS_$(KIT))} \
	    -cells {$(CELLS_$(KIT)) $(LEFT_OUT_$(KIT))} $(if $(strip $(LEFT_OUT_$(KIT))),-report $(SIDE_REPORT))

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(SIGNOFF_$(KIT)) | tee $(BUILD)/signoff-$(KIT).txt
	@tail -n 1 $(BUILD)/signoff-$(KIT).txt | grep -q '^SIGNOFF PASS' || { echo "signoff did not pass: $$(tail -n 1 $(BUILD)/signoff-$(KIT).txt)"; exit 1; }

check: tools
	@mkdir -p $(BUILD)
	$(call STEP,tcltest)
	@$(MAKE) --no-print-directory test
	$(call TIME,tcltest)
	$(call STEP,characterisation)
	@$(MAKE) --no-print-directory lib
	$(call TIME,characterisation)
	$(call STEP,left-out cells)
	@$(MAKE) --no-print-directory side
	$(call TIME,left-out cells)
	$(call STEP,yosys map)
	@$(MAKE) --no-print-directory map
	$(call TIME,yosys map)
	$(call STEP,pending)
	@$(MAKE) --no-print-directory pending
	$(call TIME,pending)
	$(call STEP,signoff)
	@$(MAKE) --no-print-directory signoff
	$(call TIME,signoff)
	@tail -n 1 $(BUILD)/signoff-$(KIT).txt
