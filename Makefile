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

.PHONY: all cells test test-dicts test-layout test-lvs check-invariants check-lvs signoff pending clean
.DELETE_ON_ERROR:

all: cells

cells: $(MAGS)

build/mag/%.mag: cells/%.dict $(LIB)
	@mkdir -p build/mag build/gds
	@t0=$$(date +%s.%N); \
	CELL=$* $(MAGIC) tomecells/build_cell.tcl </dev/null >build/$*.build.log 2>&1 \
	  || { cat build/$*.build.log; echo "cell $*: build failed"; exit 1; }; \
	test -s build/mag/$*.mag && test -s build/gds/$*.gds \
	  || { cat build/$*.build.log; echo "cell $*: no .mag or .gds written"; exit 1; }; \
	t1=$$(date +%s.%N); \
	printf 'built %-12s %6.2f s\n' $* $$(echo "$$t1 - $$t0" | bc -l)

# own tests, own layout checks, sign-off, open rows
test: cells
	@rc=0; \
	for target in test-dicts test-layout test-lvs check-invariants check-lvs signoff; do \
	    $(MAKE) --no-print-directory $$target || rc=1; \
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

# own layout checks on every cell
check-invariants: cells
	@$(PYTHON) checks/invariants.py $(CELLS)

check-lvs: cells
	@mkdir -p build/lvs
	@printf '%s\n' $(CELLS) | xargs -P $$(nproc) -I{} bash checks/klayout_lvs.sh {} >build/lvs/summary.txt; rc=$$?; \
	sort build/lvs/summary.txt; exit $$rc

# sign-off
signoff: cells
	signoff run signoff/tomecells.toml

pending:
	@echo "---- signoff/pending: open rows ----"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
