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

.PHONY: all cells wells study stage stage-mc threshold-fine bias bias-mc bias-crossings attempts sizing test test-dicts test-layout test-lvs test-wells test-sizing test-extblock test-benches \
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
	for target in test-dicts test-layout test-lvs test-wells test-sizing test-extblock test-benches \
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

# study benches at every corner, one run record per bench and corner
# Each bench runs its corners in turn, because signoff sim empties the bench's run folder, and
# the benches run side by side.
study: cells wells
	@mkdir -p build/study
	@commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); pids=; \
	for bench in $(STUDY); do \
	    ( rc=0; for corner in $(CORNERS); do \
	        out=build/study/$$bench.$$corner; \
	        /usr/bin/time -o $$out.cpu -f '%U %S' \
	            signoff sim $(CONFIG) $$bench --corner $$corner >$$out.log 2>&1 || rc=1; \
	        cpu=$$(awk 'END { printf "%.1f", $$1 + $$2 }' $$out.cpu); \
	        cp build/signoff/tomecells.sim.$$bench/spec/$$bench/$$corner/run.log $$out.ngspice.log 2>/dev/null; \
	        { echo "# run: signoff sim $(CONFIG) $$bench --corner $$corner, extracted netlists, commit $$commit, $$(date +%F)"; \
	          echo "# cpu: $$cpu s, signoff sim and its ngspice run"; \
	          grep "^$$bench $$corner:" $$out.log; } >$$out.txt; \
	        if grep -q "^$$bench $$corner: [a-z0-9_]*=" $$out.txt; then \
	            echo "$$(sed -n 3p $$out.txt) ($$cpu s CPU)"; \
	        else \
	            cat $$out.log; echo "study: $$bench at $$corner printed no figures"; rc=1; \
	        fi; \
	    done; exit $$rc ) & pids="$$pids $$!"; \
	done; \
	rc=0; for pid in $$pids; do wait $$pid || rc=1; done; exit $$rc

# stage benches on the schematic at every corner, one run record per bench and corner
# Each run gets a copy of the configuration with its [[bench]] entry renamed (the bench named bias
# shares its name with the cell), because signoff sim empties the bench's run folder, and all of
# them run side by side. $(1) is the record folder, $(2) the benches.
RENAME = awk -v b="$(1)" -v t="$(2)" '/^\[\[/ { s = $$0 } s == "[[bench]]" && $$0 == "name = \"" b "\"" { $$0 = "name = \"" t "\"" } { print }'

define corner_runs
	@mkdir -p $(1)
	@commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); pids=; \
	for bench in $(2); do \
	    for corner in $(CORNERS); do \
	        ( out=$(1)/$$bench.$$corner; rc=0; \
	          $(call RENAME,$$bench,$${bench}_$$corner) $(CONFIG) >$$out.toml; \
	          /usr/bin/time -o $$out.cpu -f '%U %S' \
	              signoff sim $$out.toml $${bench}_$$corner --corner $$corner --schematic >$$out.log 2>&1 || rc=1; \
	          cpu=$$(awk 'END { printf "%.1f", $$1 + $$2 }' $$out.cpu); \
	          { echo "# run: signoff sim $$out.toml $${bench}_$$corner --corner $$corner --schematic ($(CONFIG) with the bench renamed), commit $$commit, $$(date +%F)"; \
	            echo "# cpu: $$cpu s, signoff sim and its ngspice run"; \
	            grep "^$${bench}_$$corner $$corner:" $$out.log | sed "s/^$${bench}_$$corner /$$bench /"; } >$$out.txt; \
	          if grep -q "^$$bench $$corner: [a-z0-9_]*=" $$out.txt; then \
	              echo "$$(sed -n 3p $$out.txt) ($$cpu s CPU)"; \
	          else \
	              cat $$out.log; echo "$@: $$bench at $$corner printed no figures"; rc=1; \
	          fi; exit $$rc ) & pids="$$pids $$!"; \
	    done; \
	done; \
	rc=0; for pid in $$pids; do wait $$pid || rc=1; done; exit $$rc
endef

stage: cells wells
	$(call corner_runs,build/stage,$(STAGE))

# threshold Monte Carlo on the schematic at tt, 50 fixed-seed samples, one run record a bench:
# the sub-ADC alone (the row's bench) and the whole stage (the study beside it)
MC_BENCHES := threshold threshold_stage

stage-mc: cells wells
	@mkdir -p build/stage
	@commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); rc=0; \
	for bench in $(MC_BENCHES); do \
	    out=build/stage/$$bench.mc; \
	    sed "s/^name = \"$$bench\"$$/name = \"$${bench}_mc\"/" $(CONFIG) >$$out.toml; \
	    /usr/bin/time -o $$out.cpu -f '%U %S' \
	        signoff sim $$out.toml $${bench}_mc --corner tt --schematic --samples 50 >$$out.log 2>&1; run=$$?; \
	    cpu=$$(awk 'END { printf "%.1f", $$1 + $$2 }' $$out.cpu); \
	    { echo "# run: signoff sim $$out.toml $${bench}_mc --corner tt --schematic --samples 50 ($(CONFIG) with the bench renamed), commit $$commit, $$(date +%F)"; \
	      echo "# cpu: $$cpu s, signoff sim and its 50 ngspice runs"; \
	      grep "^$${bench}_mc tt mismatch:" $$out.log | sed "s/^$${bench}_mc /$$bench /"; } >$$out.txt; \
	    if [ $$run -eq 0 ] && grep -q "^$$bench tt mismatch: .*error_mv=" $$out.txt; then \
	        echo "$$(sed -n 3p $$out.txt) ($$cpu s CPU)"; \
	        for sample in build/signoff/tomecells.sim.$${bench}_mc/spec/$${bench}_mc/tt_sample_*; do \
	            printf '%s ' $${sample##*_}; grep -h '^error_' $$sample/post.log | tr '\n' ' '; echo; \
	        done | sort -n >$$out.samples.txt; \
	    else \
	        cat $$out.log; echo "stage-mc: the $$bench Monte Carlo printed no figures"; rc=1; \
	    fi; \
	done; exit $$rc

# threshold bench at tt with reltol = 1e-5 and steps of 0.02 ns, on copies of the deck and its search, at the
# nominal point and on the first 10 mismatch samples, one run record each
FINE_SAMPLES := 10

threshold-fine: cells wells
	@mkdir -p build/stage
	@out=build/stage/threshold_fine; commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); \
	sed -e 's/^\.options reltol=1e-4 /.options reltol=1e-5 /' -e 's/^\(tran 50p .* 0 \)0\.2n$$/\10.02n/' \
	    benches/threshold_search.spice >$$out.search.spice; \
	grep -q '^\.options reltol=1e-5 ' $$out.search.spice && grep -q '^tran 50p .* 0 0\.02n$$' $$out.search.spice \
	  || { echo "threshold-fine: the search's options or tran line did not change"; exit 1; }; \
	sed 's#^\.include \$$ROOT/benches/threshold_search\.spice$$#.include $$ROOT/'$$out.search.spice'#' \
	    benches/threshold.sp >$$out.sp; \
	grep -q "^\.include \$$ROOT/$$out.search.spice$$" $$out.sp \
	  || { echo "threshold-fine: the deck does not include the search"; exit 1; }; \
	{ echo 'include = "$(CONFIG)"'; printf '[[bench]]\nname = "threshold_fine"\ndeck = "%s"\npost = "python3 benches/threshold.py"\n' $$out.sp; } >$$out.toml; \
	rc=0; \
	for samples in 0 $(FINE_SAMPLES); do \
	    record=$$out.$$samples; \
	    /usr/bin/time -o $$record.cpu -f '%U %S' \
	        signoff sim $$out.toml threshold_fine --corner tt --schematic --samples $$samples >$$record.log 2>&1; run=$$?; \
	    cpu=$$(awk 'END { printf "%.1f", $$1 + $$2 }' $$record.cpu); \
	    { echo "# run: signoff sim $$out.toml threshold_fine --corner tt --schematic --samples $$samples (benches/threshold.sp with reltol = 1e-5 and steps of 0.02 ns), commit $$commit, $$(date +%F)"; \
	      echo "# cpu: $$cpu s, signoff sim and its ngspice runs"; \
	      grep "^threshold_fine tt" $$record.log; } >$$record.txt; \
	    if [ $$run -eq 0 ] && grep -q "^threshold_fine tt.*error_mv=" $$record.txt; then \
	        echo "$$(sed -n 3p $$record.txt) ($$cpu s CPU)"; \
	    else \
	        cat $$record.log; echo "threshold-fine: the bench printed no figures with --samples $$samples"; rc=1; \
	    fi; \
	done; \
	for sample in build/signoff/tomecells.sim.threshold_fine/spec/threshold_fine/tt_sample_*; do \
	    printf '%s ' $${sample##*_}; grep -h '^error_' $$sample/post.log | tr '\n' ' '; echo; \
	done | sort -n >$$out.samples.txt; exit $$rc

# bias benches on the schematic, one run record per bench and corner (or crossing)
BIAS      := bias startup bias_supply bias_loop
CROSSINGS := ss_cold:ss_hot:--at~temp=-40 ff_hot:ff_cold:--at~temp=125~--at~vdd=1.08 \
             ff_rhigh:ff_rhigh: ss_rlow:ss_rlow:

bias: cells
	$(call corner_runs,build/bias,$(BIAS))

# tap mismatch on the schematic at tt, the row's 100 fixed-seed samples, and each sample's taps
bias-mc: cells
	@mkdir -p build/bias
	@out=build/bias/bias.mc; commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); \
	$(call RENAME,bias,bias_mc) $(CONFIG) >$$out.toml; \
	/usr/bin/time -o $$out.cpu -f '%U %S' \
	    signoff sim $$out.toml bias_mc --corner tt --schematic --samples 100 >$$out.log 2>&1; run=$$?; \
	cpu=$$(awk 'END { printf "%.1f", $$1 + $$2 }' $$out.cpu); \
	{ echo "# run: signoff sim $$out.toml bias_mc --corner tt --schematic --samples 100 ($(CONFIG) with the bench renamed), commit $$commit, $$(date +%F)"; \
	  echo "# cpu: $$cpu s, signoff sim and its 100 ngspice runs"; \
	  grep "^bias_mc tt mismatch:" $$out.log | sed "s/^bias_mc /bias /"; } >$$out.txt; \
	if [ $$run -eq 0 ] && grep -q "^bias tt mismatch: .*tap_dev_pct=" $$out.txt; then \
	    echo "$$(sed -n 3p $$out.txt) ($$cpu s CPU)"; \
	    for sample in build/signoff/tomecells.sim.bias_mc/spec/bias_mc/tt_sample_*; do \
	        printf '%s ' $${sample##*_}; grep -h '^tap[0-9]*_ua\|^tap_dev_pct' $$sample/post.log | tr '\n' ' '; echo; \
	    done | sort -n >$$out.samples.txt; \
	else \
	    cat $$out.log; echo "bias-mc: the Monte Carlo printed no figures"; exit 1; \
	fi

# bias benches at the crossings of the plan (slow and cold, fast and hot at low supply, rppd
# high with fast transistors, rppd low with slow ones); the last two are corners of a copy
bias-crossings: cells
	@mkdir -p build/bias
	@commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); pids=; \
	for bench in $(BIAS); do \
	    for crossing in $(CROSSINGS); do \
	        ( name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$$(echo $${rest#*:} | tr '~' ' '); \
	          out=build/bias/$$bench.$$name; rc=0; \
	          { $(call RENAME,$$bench,$${bench}_$$name) $(CONFIG); \
	            printf '\n[[corner]]\nname = "ff_rhigh"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\nres = "wcs"\n'; \
	            printf '\n[[corner]]\nname = "ss_rlow"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\nres = "bcs"\n'; } >$$out.toml; \
	          /usr/bin/time -o $$out.cpu -f '%U %S' \
	              signoff sim $$out.toml $${bench}_$$name --corner $$corner $$at --schematic >$$out.log 2>&1 || rc=1; \
	          cpu=$$(awk 'END { printf "%.1f", $$1 + $$2 }' $$out.cpu); \
	          { echo "# run: signoff sim $$out.toml $${bench}_$$name --corner $$corner $$at --schematic ($(CONFIG) with the bench renamed and two corners added), commit $$commit, $$(date +%F)"; \
	            echo "# cpu: $$cpu s, signoff sim and its ngspice run"; \
	            grep "^$${bench}_$$name $$corner" $$out.log | sed "s/^$${bench}_$$name [^:]*:/$$bench $$name:/"; } >$$out.txt; \
	          if grep -q "^$$bench $$name: [a-z0-9_]*=" $$out.txt; then \
	              echo "$$(sed -n 3p $$out.txt) ($$cpu s CPU)"; \
	          else \
	              cat $$out.log; echo "bias-crossings: $$bench at $$name printed no figures"; rc=1; \
	          fi; exit $$rc ) & pids="$$pids $$!"; \
	    done; \
	done; \
	rc=0; for pid in $$pids; do wait $$pid || rc=1; done; exit $$rc

# buffer attempts on the study benches, one record an attempt, bench and corner
ATTEMPTS := $(patsubst blocks/stage/attempts/%.spice,%,$(wildcard blocks/stage/attempts/buffer_2s_*.spice))
ATTEMPT_BENCHES := buffer_window buffer_step

attempts: cells wells
	@mkdir -p build/attempts
	@echo 'include = "$(CONFIG)"' >build/attempts/attempts.toml
	@for attempt in $(ATTEMPTS); do \
	    for bench in $(ATTEMPT_BENCHES); do \
	        sed "s#^.include \$$ROOT/blocks/stage/buffer.spice#.include \$$ROOT/blocks/stage/attempts/$$attempt.spice#" \
	            benches/$$bench.sp >build/attempts/$$bench.$$attempt.sp; \
	        printf '[[bench]]\nname = "%s"\ndeck = "%s"\n' $$bench-$$attempt \
	            build/attempts/$$bench.$$attempt.sp >>build/attempts/attempts.toml; \
	    done; \
	done
	@rc=0; commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); \
	for attempt in $(ATTEMPTS); do \
	    for bench in $(ATTEMPT_BENCHES); do \
	        for corner in $(CORNERS); do \
	            out=build/attempts/$$attempt.$$bench.$$corner; \
	            signoff sim build/attempts/attempts.toml $$bench-$$attempt --corner $$corner --schematic \
	                >$$out.log 2>&1 || rc=1; \
	            { echo "# run: signoff sim build/attempts/attempts.toml $$bench-$$attempt --corner $$corner --schematic, commit $$commit, $$(date +%F)"; \
	              grep "^$$bench-$$attempt $$corner:" $$out.log; } >$$out.txt; \
	            sed -n 2p $$out.txt | grep . || { cat $$out.log; rc=1; }; \
	        done; \
	    done; \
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
STARTUP_RUNS := tt:tt: ff_cold:ff_cold: ss_hot:ss_hot: ss_cold:ss_hot:--at~temp=-40

check-startup:
	@mkdir -p build/check-startup
	@rm -f build/check-startup/*.log
	@pids=; for item in $(STARTUP_RUNS); do \
	    name=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; at=$$(echo $${rest#*:} | tr '~' ' '); \
	    $(call RENAME,startup,startup_$$name) $(CONFIG) >build/check-startup/$$name.toml; \
	    signoff sim build/check-startup/$$name.toml startup_$$name --corner $$corner $$at --schematic \
	        >build/check-startup/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done
	@$(PYTHON) checks/startup_check.py build/check-startup/*.log

# sign-off
signoff: cells wells
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: open rows ----"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
