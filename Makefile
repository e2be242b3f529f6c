# tomecells Makefile

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB      := $(wildcard tomecells/*.tcl)
CELLS    := $(patsubst cells/%.dict,%,$(wildcard cells/*.dict))
MAGS     := $(CELLS:%=build/mag/%.mag)
PYTHON   := $(or $(PYTHON_EXE),python3)
export PYTHON_EXE := $(PYTHON)
CONFIG   := signoff/tomecells.toml

# cells whose n-well is a plate, and the lowest reverse bias that well sees
WELL_CELLS := moscap_p_6 moscap_p_9 moscap_p_12 moscap_p_dense
WELL_BIAS  := W=0.7
STUDY      := moscap_cv buffer_window buffer_step buffer_open_loop row_junction
STAGE      := residue settle threshold threshold_stage supply buffer noise cap_mismatch
CORNERS    := tt ff_cold ss_hot

.PHONY: all cells wells study stage stage-crossings stage-mc threshold-fine bias bias-mc bias-crossings attempts sizing \
        test test-dicts test-layout test-lvs test-wells test-sizing test-extblock test-benches test-sim \
        check-invariants check-lvs check-startup signoff pending clean
.DELETE_ON_ERROR:

all: cells

cells: $(MAGS)

# Magic writes rppd without EXTBlock, so extblock.py adds it to the GDS.
build/mag/%.mag: cells/%.dict $(LIB) tomecells/extblock.py
	@mkdir -p build/mag build/gds
	@t0=$$(date +%s.%N); \
	CELL=$* $(MAGIC) tomecells/build_cell.tcl </dev/null >build/$*.build.log 2>&1 \
	  || { cat build/$*.build.log; echo "cell $*: build failed"; exit 1; }; \
	test -s build/mag/$*.mag && test -s build/gds/$*.gds \
	  || { cat build/$*.build.log; echo "cell $*: no .mag or .gds written"; exit 1; }; \
	$(PYTHON) tomecells/extblock.py build/gds/$*.gds >>build/$*.build.log 2>&1 \
	  || { cat build/$*.build.log; rm -f build/gds/$*.gds; echo "cell $*: EXTBlock not added"; exit 1; }; \
	t1=$$(date +%s.%N); \
	printf 'built %-12s %6.2f s\n' $* $$(echo "$$t1 - $$t0" | bc -l)

# own tests, own layout checks, sign-off, open rows
test: cells
	@rc=0; \
	for target in test-dicts test-layout test-lvs test-wells test-sizing test-extblock test-benches test-sim \
	              check-invariants check-lvs \
	              signoff sizing; do \
	    /usr/bin/time -o build/$$target.time -f '%e %U %S' $(MAKE) --no-print-directory $$target || rc=1; \
	    awk -v target=$$target 'END { printf "time: %s %.0f s wall, %.0f s CPU\n", target, $$1, $$2 + $$3 }' \
	        build/$$target.time; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$rc

# bad-dict tests
test-dicts:
	@mkdir -p build/tests
	@$(MAGIC) tests/dicts.tcl </dev/null >build/tests/dicts.log 2>&1; rc=$$?; \
	grep -E '^(ok|FAIL)' build/tests/dicts.log; \
	last=$$(tail -n 1 build/tests/dicts.log); echo "dict tests: $$last"; \
	test $$rc -eq 0 && echo "$$last" | grep -Eq '^[0-9]+ passed, 0 failed$$'

# layout check tests on drawn and edited fixtures
test-layout: cells
	@mkdir -p build/tests/layout
	@$(MAGIC) tests/layout/fixtures.tcl </dev/null >build/tests/layout/fixtures.log 2>&1 \
	  || { cat build/tests/layout/fixtures.log; echo "layout fixtures: Magic failed"; exit 1; }
	@$(PYTHON) tests/layout/fixtures.py >>build/tests/layout/fixtures.log
	@$(PYTHON) tests/layout/run.py

test-lvs: cells
	@bash tests/lvs/run.sh

# well-junction adder tests
test-wells:
	@$(PYTHON) tests/wells/run.py

# EXTBlock build step tests
test-extblock: cells
	@$(PYTHON) tests/extblock/run.py

# buffer and stage bench measurements on test netlists with hand figures
test-benches: cells
	@rc=0; \
	$(PYTHON) tests/benches/run.py || rc=1; \
	$(PYTHON) tests/benches/stage.py || rc=1; \
	$(PYTHON) tests/benches/threshold.py || rc=1; \
	$(PYTHON) tests/benches/supply.py || rc=1; \
	$(PYTHON) tests/benches/noise.py || rc=1; \
	$(PYTHON) tests/benches/bias.py || rc=1; \
	$(PYTHON) tests/benches/junction.py || rc=1; \
	exit $$rc

# simulation script tests on a small divider bench
test-sim:
	@$(PYTHON) tests/sim/run.py

# sizing script tests
test-sizing:
	@tclsh tests/sizing/run.tcl

# Magic's netlist of each plate-well cell with its well junction added
wells: $(WELL_CELLS:%=build/wells/%.spice)

build/wells/%.spice: build/mag/%.mag checks/well_junction.py
	@mkdir -p build/wells
	@signoff extract -D wells_$*= $(CONFIG) $* >build/wells/$*.extract.log 2>&1 \
	  || { cat build/wells/$*.extract.log; echo "cell $*: signoff extract failed"; exit 1; }
	@$(PYTHON) checks/well_junction.py add --gds build/gds/$*.gds --netlist build/extracted/$*.spice \
	  --cell $* --out $@.tmp --bias $(WELL_BIAS)
	@$(PYTHON) checks/well_junction.py check --gds build/gds/$*.gds --netlist $@.tmp \
	  --cell $* --bias $(WELL_BIAS)
	@mv $@.tmp $@

# Every bench run below goes through benches/simulate.py, which gives each run its own copy of the
# configuration with the bench renamed, because signoff sim empties a bench's run folder, and runs
# JOBS of them side by side (default: the cores of the machine).
SIM := $(PYTHON) benches/simulate.py $(if $(JOBS),--jobs $(JOBS))

# crossings of the plan: slow and cold, fast and hot at low supply, rppd high with fast
# transistors and rppd low with slow ones (the last two are corners that the script adds)
SS_COLD   := --crossing ss_cold ss_hot temp=-40
CROSSINGS := $(SS_COLD) --crossing ff_hot ff_cold temp=125 vdd=1.08 \
             --crossing ff_rhigh ff_rhigh --crossing ss_rlow ss_rlow

# study benches on the extracted netlists at every corner, one run record per bench and corner
study: cells wells
	@$(SIM) --out build/study --benches $(STUDY) --corners $(CORNERS)

# stage benches on the schematic at every corner, and at the crossings
STAGE_CROSSINGS := settle

stage: cells wells
	@$(SIM) --out build/stage --benches $(STAGE) --corners $(CORNERS) --schematic

stage-crossings: cells wells
	@$(SIM) --out build/stage --benches $(STAGE_CROSSINGS) $(CROSSINGS) --schematic

# threshold Monte Carlo on the schematic at tt, 50 fixed-seed samples, one run record a bench:
# the sub-ADC alone (the row's bench) and the whole stage (the study beside it)
MC_BENCHES := threshold threshold_stage

stage-mc: cells wells
	@$(SIM) --out build/stage --benches $(MC_BENCHES) --corners tt --schematic --samples 50 --sample-figures error_

# threshold bench at tt with reltol = 1e-5 and steps of 0.02 ns, on copies of the deck and its search, at the
# nominal point and on the first 10 mismatch samples, one run record each
FINE_SAMPLES := 10
FINE_EDITS   := --edit benches/threshold_search.spice '.options reltol=1e-4 ' '.options reltol=1e-5 ' \
                --edit benches/threshold_search.spice 'tran 50p $$&tend 0 0.2n' 'tran 50p $$&tend 0 0.02n'

threshold-fine: cells wells
	@$(SIM) --out build/stage --benches threshold --corners tt --schematic --samples 0 $(FINE_SAMPLES) \
	    --sample-figures error_ $(FINE_EDITS) --title threshold_fine --record '{title}.{samples}' --samples-record '{title}.samples'

# bias benches on the schematic, one run record per bench and corner (or crossing)
BIAS := bias startup bias_supply bias_loop

bias: cells
	@$(SIM) --out build/bias --benches $(BIAS) --corners $(CORNERS) --schematic

# tap mismatch on the schematic at tt, the row's 100 fixed-seed samples, and each sample's taps
bias-mc: cells
	@$(SIM) --out build/bias --benches bias --corners tt --schematic --samples 100 --sample-figures 'tap[0-9]*_ua|tap_dev_pct'

# bias benches at the crossings
bias-crossings: cells
	@$(SIM) --out build/bias --benches $(BIAS) $(CROSSINGS) --schematic

# buffer attempts on the study benches, one record an attempt, bench and corner
ATTEMPTS := $(patsubst blocks/stage/attempts/%.spice,%,$(wildcard blocks/stage/attempts/buffer_2s_*.spice))
ATTEMPT_BENCHES := buffer_window buffer_step

attempts: cells wells
	@rc=0; for attempt in $(ATTEMPTS); do \
	    $(SIM) --out build/attempts --benches $(ATTEMPT_BENCHES) --corners $(CORNERS) --schematic \
	        --include blocks/stage/buffer.spice blocks/stage/attempts/$$attempt.spice \
	        --title "{bench}-$$attempt" --record "$$attempt.{bench}.{run}" || rc=1; \
	done; exit $$rc

# hand sizing beside the study runs
sizing: study
	@tclsh sizing/size.tcl build/study | tee build/sizing.txt

# own layout checks on every cell
check-invariants: cells
	@$(PYTHON) checks/invariants.py $(CELLS)

check-lvs: cells
	@mkdir -p build/lvs
	@printf '%s\n' $(CELLS) | xargs -P $$(nproc) -I{} bash checks/klayout_lvs.sh {} >build/lvs/summary.txt; rc=$$?; \
	sort build/lvs/summary.txt; exit $$rc

# startup bench on the bias schematic at every corner and at the slow, cold crossing, against
# the bias_startup row; the command of the fault bias_startup_removed
STARTUP_LOGS := $(foreach run,tt ff_cold ss_hot ss_cold,build/check-startup/startup.$(run).log)

check-startup:
	@rm -f build/check-startup/*.log
	@$(SIM) --out build/check-startup --benches startup --corners tt ff_cold ss_hot $(SS_COLD) --schematic; \
	rc=$$?; $(PYTHON) checks/startup_check.py $(STARTUP_LOGS) && exit $$rc

# sign-off
signoff: cells wells
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: open rows ----"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
