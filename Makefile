SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.ONESHELL:
.NOTPARALLEL:

JOBS ?= $(shell nproc)
BUILD := build
CMAKE_TREE := $(BUILD)/cmake
OPWEAR := $(CMAKE_TREE)/opwear
FRESH := tt_025C_1v80
AGED := tt_025C_1v80_aged tt_025C_1v80_aged_df90
CORNERS := $(FRESH) $(AGED)
PYTHON := /usr/bin/python3

# the sigma check's second corner: the default workload at sigma0 = 1 mV,
# derived from the same model and not judged by signoff
MONTE_CARLO_CORNER := tt_025C_1v80_aged_sigma1mv

# the shift audit's own case, the corner of the planted duty-factor fault;
# only its netlists and shift tables are written
AUDIT_CASE := clkinvkapwr_8_df90

# a fault's fresh CMake tree sits beside this one at the same depth, so ccache
# finds the same relative paths in both
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := true

# each recipe is one bash shell, so SECONDS is the stage's wall time
stage = trap 'echo "stage $(1): $$SECONDS s"' EXIT

.PHONY: lib check deps configure compile characterise derive $(addprefix derive-,$(AGED)) \
        derive-$(MONTE_CARLO_CORNER) audit-case unit-tests beside-kit cell-path same-library reference-tests monte-carlo \
        audit report signoff-run left-out

lib: deps configure compile characterise derive

check: lib unit-tests beside-kit cell-path same-library reference-tests monte-carlo audit signoff-run report left-out

deps:
	@$(call stage,deps)
	bash scripts/deps

configure: deps
	@$(call stage,configure)
	cmake -S . -B $(CMAKE_TREE) -G Ninja -DCMAKE_BUILD_TYPE=RelWithDebInfo

compile: configure
	@$(call stage,build)
	cmake --build $(CMAKE_TREE) -j$(JOBS)

# an arc whose sigma misses the Monte Carlo stands on signoff/pending as
# sigma:CORNER:CELL:PIN and is left out of that corner, the fresh one too
characterise: compile
	@$(call stage,characterise)
	$(OPWEAR) characterise corners/$(FRESH).toml --jobs $(JOBS) --build $(BUILD) --pending signoff/pending

derive: $(addprefix derive-,$(AGED))

$(addprefix derive-,$(AGED)): derive-%: characterise
	@$(call stage,derive-$*)
	$(OPWEAR) derive $(BUILD)/models/$(FRESH) corners/$*.toml --jobs $(JOBS) --build $(BUILD) \
	  --pending signoff/pending

# its library stays out of build/lib, which signoff compares with doc/samples;
# the run cache is shared, and its mean shifts are the default corner's, so its
# midpoint check runs nothing new
derive-$(MONTE_CARLO_CORNER): characterise
	@$(call stage,derive-$(MONTE_CARLO_CORNER))
	mkdir -p $(BUILD)/montecarlo
	ln -sfn ../cache $(BUILD)/montecarlo/cache
	$(OPWEAR) derive $(BUILD)/models/$(FRESH) tests/cases/corners/$(MONTE_CARLO_CORNER).toml \
	  --jobs $(JOBS) --build $(BUILD)/montecarlo --pending signoff/pending

monte-carlo: lib derive-$(MONTE_CARLO_CORNER)
	@$(call stage,monte-carlo)
	$(PYTHON) reference/montecarlo.py reference/montecarlo.toml --build $(BUILD) --jobs $(JOBS)

audit-case: characterise
	@$(call stage,audit-case)
	$(OPWEAR) shifts $(BUILD)/models/$(FRESH) tests/cases/corners/$(AUDIT_CASE).toml --build $(BUILD)/cases

audit: lib derive-$(MONTE_CARLO_CORNER) audit-case
	@$(call stage,audit)
	$(PYTHON) reference/shift_audit.py reference/audit.toml --build $(BUILD)

# reads signoff's report and reference tables, the midpoint errors and the audit
report: lib
	@$(call stage,report)
	$(PYTHON) reference/report.py --build $(BUILD)

reference-tests: deps
	@$(call stage,reference-tests)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/reference

unit-tests: lib
	@$(call stage,unit-tests)
	ctest --test-dir $(CMAKE_TREE) --output-on-failure --no-tests=error -j$(JOBS)

# every written library is read after the kit's in one sta session; sta takes
# no script arguments, so the library's path goes in through the environment
beside-kit: lib
	@$(call stage,beside-kit)
	shopt -s nullglob
	libraries=($(BUILD)/lib/*.lib)
	if ((!$${#libraries[@]})); then
	  echo "beside kit: no library in $(BUILD)/lib" >&2
	  exit 1
	fi
	status=0
	for library in "$${libraries[@]}"; do
	  code=0
	  output=$$(WRITTEN_LIBRARY=$$library sta -no_init -no_splash -exit tests/sta/read_beside_kit.tcl 2>&1) || code=$$?
	  if ((code == 0)) && ! grep -qE 'Warning|Error' <<< "$$output" && grep -q '^libraries ' <<< "$$output"; then
	    echo "beside kit: $$library PASS"
	  else
	    echo "beside kit: $$library FAIL (sta exit status $$code)"
	    sed 's/^/  /' <<< "$$output" >&2
	    status=1
	  fi
	done
	exit $$status

# a path through every arc of every cell of the corner's cells list, read as a
# design reads it (the kit's library, then the written one); each library must
# time every stage itself, with a sigma above zero, apart from the cells and
# arcs that signoff/pending lists as left out of that corner
cell-path: lib
	@$(call stage,cell-path)
	shopt -s nullglob
	status=0
	for corner in $(CORNERS); do
	  if [[ ! -f $(BUILD)/lib/opwear_sky130_fd_sc_hd__$$corner.lib ]]; then
	    echo "cell path: $(BUILD)/lib/opwear_sky130_fd_sc_hd__$$corner.lib is missing" >&2
	    status=1
	  fi
	done
	for library in $(BUILD)/lib/*.lib; do
	  corner=$$(basename $$library .lib)
	  corner=$${corner#opwear_sky130_fd_sc_hd__}
	  $(PYTHON) tests/sta/cell_path.py --corner corners/$$corner.toml --library $$library \
	    --netlist $(BUILD)/sta/$$corner.v --pending signoff/pending || status=1
	done
	exit $$status

# the DF 0.9 corner derived again in two other folders with one and with three
# workers must be the library of build/lib byte for byte; the runs come from
# the shared cache, and Pool.FiguresDoNotDependOnTheWorkerCount covers the runs
SAME_CORNER := tt_025C_1v80_aged_df90

same-library: lib
	@$(call stage,same-library)
	status=0
	for jobs in 1 3; do
	  folder=$(BUILD)/same-library/jobs-$$jobs
	  rm -rf $$folder
	  mkdir -p $$folder
	  ln -sfn ../../cache $$folder/cache
	  $(OPWEAR) derive $(BUILD)/models/$(FRESH) corners/$(SAME_CORNER).toml --jobs $$jobs --build $$folder \
	    --pending signoff/pending > $$folder/derive.log 2>&1
	  if cmp $(BUILD)/lib/opwear_sky130_fd_sc_hd__$(SAME_CORNER).lib $$folder/lib/opwear_sky130_fd_sc_hd__$(SAME_CORNER).lib; then
	    echo "same library with --jobs $$jobs: PASS"
	  else
	    echo "same library with --jobs $$jobs: FAIL" >&2
	    status=1
	  fi
	done
	exit $$status

# OPEN exits 0 like PASS, so the verdict line is read as well as the exit status
# the planted faults' commands read the audit case and the Monte Carlo's
# corner; check runs the Monte Carlo first, so its cache is warm, and a
# Monte Carlo miss still leaves signoff to run
signoff-run: lib derive-$(MONTE_CARLO_CORNER) audit-case
	@$(call stage,signoff)
	mkdir -p $(BUILD)/report
	signoff run signoff/opwear.toml 2>&1 | tee $(BUILD)/report/signoff.txt
	verdict=$$(tail -n 1 $(BUILD)/report/signoff.txt)
	if [[ $$verdict != "SIGNOFF PASS"* && $$verdict != "SIGNOFF OPEN"* ]]; then
	  echo "signoff: last line is '$$verdict', not SIGNOFF PASS or SIGNOFF OPEN" >&2
	  exit 1
	fi

# every arc left out of a library must stand on signoff/pending under a key
# that holds its cell and its related pin, or under the present row of its
# cell at that corner, or under the sigma row of another arc of the cell at
# that corner, when the cell goes out whole
LEFT_OUT_REPORTS := $(foreach corner,$(CORNERS),$(BUILD)/report/$(corner).left_out.txt) \
                    $(BUILD)/montecarlo/report/$(MONTE_CARLO_CORNER).left_out.txt

left-out: lib derive-$(MONTE_CARLO_CORNER)
	@$(call stage,left-out)
	status=0
	for report in $(LEFT_OUT_REPORTS); do
	  if [[ ! -f $$report ]]; then
	    echo "left out: $$report is missing" >&2
	    status=1
	    continue
	  fi
	  corner=$$(basename $$report .left_out.txt)
	  awk -v report="$$report" -v corner="$$corner" '
	    NR == FNR { if ($$1 != "" && $$1 !~ /^#/) keys[++count] = $$1; next }
	    NF == 0 { next }
	    {
	      cell = $$1
	      split($$2, ends, "->")
	      pin = ends[1]
	      listed = 0
	      for (i = 1; i <= count; i++) {
	        if (keys[i] == "opwear:liberty:" cell "/" corner "/present") listed = 1
	        if ($$0 ~ /left out with its cell/ && index(keys[i], "sigma:" corner ":" cell ":") == 1) listed = 1
	        at = index(keys[i], cell)
	        if (!at) continue
	        rest = substr(keys[i], 1, at - 1) " " substr(keys[i], at + length(cell))
	        if (rest ~ ("(^|[^A-Za-z0-9_])" pin "([^A-Za-z0-9_]|$$)")) listed = 1
	      }
	      if (!listed) { print "left out but not on signoff/pending (" report "): " $$0 > "/dev/stderr"; missed = 1 }
	    }
	    END { exit missed }
	  ' signoff/pending "$$report" || status=1
	done
	exit $$status
