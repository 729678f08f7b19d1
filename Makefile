# NAGEL make targets

PYTHON ?= $(shell test -x build/venv/bin/python && echo build/venv/bin/python || echo python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/nagel.toml
TYPICAL_BENCHES := regulation loop step iq psrr
# cores for the 40 mismatch samples of the typical benches
TYPICAL_JOBS ?= 2

.PHONY: typical test pytest signoff pending tools plots results crossings clean layout extracted datasheet layout-png wire-margin startup-slow model-check limit-curve

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := nagel_core nagel_pass nagel_ldo

# regulator at typical, main figures, on the netlists that signoff/nagel.toml names
# The banner names the netlist that each bench places, and the lines after the
# run list the netlists that its deck included.
typical: tools extracted
	@for bench in $(TYPICAL_BENCHES); do \
	  case $$bench in \
	    regulation|step|iq|psrr) on="the extracted regulator, $(EXTRACTED)/nagel_ldo.merged.spice" ;; \
	    loop) on="the extracted core and pass array, $(EXTRACTED)/nagel_core.merged.spice and nagel_pass.merged.spice, wired by $(EXTRACTED)/nagel_wires.spice from the regulator's extraction" ;; \
	    *) echo "typical: no netlist named for bench $$bench"; exit 1 ;; \
	  esac; \
	  echo "== $$bench at typical on $$on"; \
	  $(SIGNOFF) sim $(MAIN) $$bench --corner typical -j $(TYPICAL_JOBS) --out build/typical/$$bench || exit 1; \
	  cells=build/typical/$$bench/spec/$$bench/typical/cells.spice; \
	  test -s $$cells || { echo "typical: no record of the netlists that $$bench ran, $$cells"; exit 1; }; \
	  awk '/^\.include/ { gsub(/"/, "", $$2); sub("$(CURDIR)/", "", $$2); print "   ran on " $$2 }' $$cells; \
	done

# everything CI runs, the open items printed even when a run fails
test: tools extracted pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# own tests of the bench measurements
pytest:
	@echo "== pytest"
	$(PYTHON) -m pytest -v tests

# whole sign-off on every configuration
signoff: tools
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# open items
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# tools that CI needs on PATH
tools:
	@for tool in $(SIGNOFF) ngspice magic; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build/signoff build/typical build/gds build/lef build/extracted build/model_check

# drawn cells, GDS from the Magic scripts
# Each script runs in build/gds and writes CELL.gds there.
layout: $(LAYOUT_CELLS:%=build/gds/%.gds) build/lef/nagel_ldo.lef

build/gds/%.gds: layout/%.tcl
	@echo "== layout $*"
	@mkdir -p build/gds
	cd build/gds && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout $* wrote no GDS"; exit 1; }

# the regulator reads the GDS of its two cells and the core's port heights
build/gds/nagel_ldo.gds: build/gds/nagel_core.gds build/gds/nagel_pass.gds

# LEF abstract of the regulator, written by its script after the GDS
# Remove the GDS as well to write the LEF again.
build/lef/nagel_ldo.lef: build/gds/nagel_ldo.gds
	@test -s $@ || { echo "layout nagel_ldo wrote no LEF"; exit 1; }

# netlists that nagel.toml simulates, from the drawn cells
# signoff extract matches each layout to its schematic and writes Magic's
# capacitance extraction. Parallel fingers are then merged, and the wiring
# between the core and the pass array is taken from the regulator's extraction.
EXTRACTED := build/extracted
extracted: layout
	@echo "== extracted netlists"
	$(SIGNOFF) extract signoff/nagel_core.toml nagel_core
	$(SIGNOFF) extract signoff/nagel_pass.toml nagel_pass
	$(SIGNOFF) extract signoff/nagel_ldo.toml nagel_ldo
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) scripts/merge_parallel.py $(EXTRACTED)/$$cell.spice $(EXTRACTED)/$$cell.merged.spice || exit 1; \
	done
	$(PYTHON) scripts/wires_from_top.py $(EXTRACTED)/nagel_ldo.spice $(EXTRACTED)/nagel_core.spice \
	  $(EXTRACTED)/nagel_pass.spice $(EXTRACTED)/nagel_wires.spice

# small pictures of the drawn cells, from the built GDS
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_CELLS)

# plots and results table from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py

results:
	$(PYTHON) scripts/results_table.py

# datasheet tables from the last sign-off runs
datasheet:
	$(PYTHON) scripts/datasheet.py

# crossings of the ranges, once and outside CI, recorded with their misses
# Each bench runs without mismatch, so the 40-sample rows do not rerun at the locked corners.
CROSSING_BENCHES := regulation loop step release startup headroom psrr wake glitch uvlo brownout bias_loss en_window trim_steps trimmed_error short limit
crossings: tools extracted
	rm -rf build/crossings
	-for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/nagel_crossings.toml $$bench --samples 0 --out build/crossings/$$bench; \
	done
	$(PYTHON) scripts/crossings_table.py

# step with 50 fF more on REL, FB and X, once and outside CI
limit-curve: tools extracted
	rm -rf build/curves
	for corner in typical fast; do \
	  $(SIGNOFF) sim curves/nagel_curves.toml limit_curve --corner $$corner --out build/curves/$$corner || exit 1; \
	done
	$(PYTHON) scripts/plots.py --limit-curve build/curves

wire-margin: tools
	rm -rf build/wire_margin && mkdir -p build/wire_margin
	cp spice/*.spice build/wire_margin/
	sed -i 's/^\.ends nagel_ea/CWIREREL REL VSS 50f\nCWIREFB FB VSS 50f\nCWIREX X VSS 50f\n.ends nagel_ea/' build/wire_margin/nagel_ea.spice
	$(SIGNOFF) sim crossings/nagel_wire_margin.toml step --out build/wire_margin/run | tee build/wire_margin/summary.txt

# start-up on a 1 ms supply ramp, once and outside CI
startup-slow: tools extracted
	mkdir -p build/startup_slow
	$(SIGNOFF) sim signoff/nagel.toml startup --samples 0 --at ramp=1m --out build/startup_slow/run | tee build/startup_slow/summary.txt

# BSIM parameter check of the core schematic at ss, at both ends of the temperature range
# signoff runs ngspice with ng_nomodcheck set, which skips this check. The deck
# turns it on, and any parameter report, a failed run or a missing op fails.
MODEL_CHECK := build/model_check
model-check: tools
	@test -n "$(PDK_ROOT)" || { echo "model-check: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(MODEL_CHECK); status=0; \
	for temp in -40 125; do \
	  echo "== model check at ss, $$temp C"; \
	  run=$(MODEL_CHECK)/ss_$$temp; mkdir -p $$run; \
	  (cd $$run && ngspice -b -D check_temp=$$temp $(CURDIR)/benches/model_check.sp) >$$run/ngspice.log 2>&1; \
	  code=$$?; \
	  reports=$$(grep -c '^Checking parameters' $$run/ngspice.log); \
	  errors=$$(grep -c '^Error' $$run/ngspice.log); \
	  awk '/^Checking parameters/ { model = $$NF; next } model && /^(Fatal|Warning): / { print "   " model " " $$0; next } { model = "" }' \
	    $$run/ngspice.log | sort -u; \
	  grep '^model_check' $$run/ngspice.log | sed 's/^/   /'; \
	  if [ $$code -ne 0 ]; then echo "model-check FAIL at $$temp C: ngspice exit $$code, log $$run/ngspice.log"; status=1; fi; \
	  if [ $$reports -ne 0 ]; then echo "model-check FAIL at $$temp C: $$reports parameter reports"; status=1; fi; \
	  if [ $$errors -ne 0 ]; then echo "model-check FAIL at $$temp C: $$errors errors, log $$run/ngspice.log"; status=1; fi; \
	  grep -Eq "^model_check $$temp C: vout = [-0-9.eE+]+ gate = [-0-9.eE+]+ cr = [-0-9.eE+]+ ct = [-0-9.eE+]+$$" $$run/ngspice.log || \
	    { echo "model-check FAIL at $$temp C: no operating point printed"; status=1; }; \
	done; \
	if [ $$status -eq 0 ]; then echo "model-check PASS"; fi; exit $$status
