# ------------------------------------------------------------------------
# Makefile                          layouts, netlists, tests and sign-off
# ------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder holding sky130A)
endif
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh
PYTHON   := $(or $(PYTHON_EXE),python3)

# bash's time keyword gives each phase's wall and CPU time, children included
SHELL    := /bin/bash
TIMED     = TIMEFORMAT="== $(1): %R s wall, %U s user, %S s system"; time

CELLS    := prim_pair prim_quad prim_guard prim_mirror prim_ladder comparator_slice flash_5bit
LIBTCL   := $(wildcard lib/tiles/*.tcl lib/cellgen/*.tcl)

# One run of the extracted flash peaks at about 3.0 GB, so the flash's
# configuration starts no more runs at once, at 3.3 GB each, than leave
# 2 GB of the machine's memory free.  nproc would count OMP_NUM_THREADS,
# which CI sets to 1, instead of the cores it may run on.
CORES      := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
MEMORY_MB  := $(shell awk '/^MemTotal/ {print int($$2 / 1024)}' /proc/meminfo)
MEMORY_JOBS := $(shell j=$$(( ($(MEMORY_MB) - 2048) / 3300 )); echo $$(( j < 1 ? 1 : j )))
min         = $(shell echo $$(( $(1) < $(2) ? $(1) : $(2) )))

# From four cores the primitives and the slice take two cores and the
# flash's configuration the rest, side by side.  The slice runs its faults
# one at a time, so more cores would idle there.  On two cores the flash at
# -j 1 would take longer than both in turn, so they run in turn.
ifeq ($(shell test $(CORES) -ge 4 && echo yes),yes)
SIDE_BY_SIDE := yes
SLICE_JOBS   := 2
FLASH_JOBS   := $(call min,$(MEMORY_JOBS),$(shell echo $$(( $(CORES) - 2 ))))
else
SIDE_BY_SIDE := no
SLICE_JOBS   := $(CORES)
FLASH_JOBS   := $(call min,$(MEMORY_JOBS),$(CORES))
endif

# The own tests run beside the slice's configuration, never beside the
# flash's, whose runs hold the memory.  On two cores they run at the
# lowest priority, so they take the core that the slice's faults leave idle.
TEST_JOBS := $(if $(filter yes,$(SIDE_BY_SIDE)),$(shell echo $$(( $(CORES) - $(SLICE_JOBS) ))),$(CORES))
TEST_NICE := $(if $(filter yes,$(SIDE_BY_SIDE)),,nice -n 19)

GDS      := $(CELLS:%=build/gds/%.gds)
SPICE    := $(CELLS:%=build/spice/%.spice)

.PHONY: all build signoff signoff-small signoff-flash test unit rings share bench-faults characterise-flash clean

all: build signoff

build: $(GDS) $(SPICE)

build/gds/%.gds: cells/%/layout.tcl cells/%/params.tcl tools/build_layout.tcl $(LIBTCL)
	@mkdir -p build/gds
	@$(call TIMED,magic $*) CELL=$* $(MAGIC) tools/build_layout.tcl </dev/null

build/spice/%.spice: cells/%/schematic.tcl cells/%/params.tcl $(LIBTCL)
	@mkdir -p build/spice
	$(TCLSH) cells/$*/schematic.tcl $* > $@.tmp && mv $@.tmp $@

# the flash takes its slices' sizes and layout from the slice's files
build/spice/flash_5bit.spice: cells/comparator_slice/params.tcl
build/gds/flash_5bit.gds: cells/comparator_slice/params.tcl cells/comparator_slice/layout.tcl

# prim_guard reuses the pair's scripts
build/gds/prim_guard.gds: cells/prim_pair/layout.tcl
build/spice/prim_guard.spice: cells/prim_pair/schematic.tcl

# every configuration; the verdict of each is its last line
signoff: build
	@status=0; mkdir -p build/lanes; \
	if [ $(SIDE_BY_SIDE) = yes ]; then \
	    $(MAKE) --no-print-directory signoff-small > build/lanes/small.log 2>&1 & small=$$!; \
	    $(MAKE) --no-print-directory signoff-flash || status=1; \
	    wait $$small || status=1; cat build/lanes/small.log; \
	else \
	    $(MAKE) --no-print-directory signoff-small || status=1; \
	    $(MAKE) --no-print-directory signoff-flash || status=1; \
	fi; exit $$status

signoff-small: build
	@status=0; for config in signoff/primitives.toml signoff/comparator_slice.toml; do \
	    echo "== signoff run -j $(SLICE_JOBS) $$config"; \
	    $(call TIMED,signoff run $$config) signoff run -j $(SLICE_JOBS) $$config || status=1; \
	done; exit $$status

signoff-flash: build
	@echo "== signoff run -j $(FLASH_JOBS) signoff/flash_5bit.toml"; \
	$(call TIMED,signoff run signoff/flash_5bit.toml) signoff run -j $(FLASH_JOBS) signoff/flash_5bit.toml

# the own guard-ring check on every built layout
rings: $(GDS)
	@$(call TIMED,rings) $(PYTHON) tools/check_guard_rings $(GDS)

# the latch's share of the slice's offset, from the sign-off run's samples
share:
	$(PYTHON) benches/latch_share.py build/signoff/comparator_slice/spec/slice

unit: build
	@$(call TIMED,tests/all.tcl) $(TCLSH) tests/all.tcl
	@$(call TIMED,tests/guard_rings.py) $(PYTHON) tests/guard_rings.py
	@$(call TIMED,tests/latch_share.py) $(PYTHON) tests/latch_share.py
	@$(call TIMED,tests/flash_linearity.py) python3 tests/flash_linearity.py
	@$(call TIMED,tests/flash_characterise.py) python3 tests/flash_characterise.py

# the own tests beside the small configurations, then the flash's
test: build
	@status=0; mkdir -p build/lanes; \
	$(MAKE) --no-print-directory signoff-small > build/lanes/small.log 2>&1 & small=$$!; \
	TEST_JOBS=$(TEST_JOBS) $(TEST_NICE) $(MAKE) --no-print-directory unit rings > build/lanes/unit.log 2>&1 || status=1; \
	[ $(SIDE_BY_SIDE) = yes ] || { wait $$small || status=1; small=; }; \
	$(MAKE) --no-print-directory signoff-flash || status=1; \
	[ -z "$$small" ] || wait $$small || status=1; \
	cat build/lanes/unit.log build/lanes/small.log; exit $$status
	$(MAKE) share

# The flash bench's cases on copies of the tree, each with one path of
# the bench broken by a patch in tests/bench_faults.  It fails where the
# case a patch names passes, or where any other case fails.  Not part of
# the test target, at about 10 CPU-minutes a copy.  Each copy starts a
# schematic flash run a core at about 2 GB each, so nothing else should
# run beside it.
bench-faults: build
	@$(call TIMED,bench-faults) $(TCLSH) tools/bench_faults.tcl tests/bench_faults/*.patch

# The flash's characterisation outside CI, on the extracted tile: 40
# Monte Carlo samples at tt, every transition on the clock at tt and for
# samples 1 to 3, the history of T1, T8, T24 and T31, and the crossing
# corners.  The clocked and history runs go side by side where the
# memory allows six flash runs, and in turn otherwise.
CHARACTERISE := build/characterise
CROSSINGS    := ss_cold_typical,ff_hot_typical,ss_passives_low,ff_passives_high
SIM_FLASH     = signoff sim --out $(CHARACTERISE)/$(1) -j $(2) signoff/flash_characterise.toml flash --corner $(or $(3),tt)
characterise-flash: build
	@mkdir -p $(CHARACTERISE)
	@$(call TIMED,montecarlo) $(call SIM_FLASH,montecarlo,$(FLASH_JOBS)) > $(CHARACTERISE)/montecarlo.log
	@if [ $(FLASH_JOBS) -ge 6 ]; then \
	    { $(call TIMED,history) $(call SIM_FLASH,history,2) --samples 0 --at history=1,8,24,31; } \
	        > $(CHARACTERISE)/history.log 2>&1 & history=$$!; \
	    $(call TIMED,every) $(call SIM_FLASH,every,4) --samples 3 --at every=1 > $(CHARACTERISE)/every.log; \
	    wait $$history || exit 1; \
	else \
	    $(call TIMED,every) $(call SIM_FLASH,every,$(FLASH_JOBS)) --samples 3 --at every=1 > $(CHARACTERISE)/every.log; \
	    $(call TIMED,history) $(call SIM_FLASH,history,$(FLASH_JOBS)) --samples 0 --at history=1,8,24,31 \
	        > $(CHARACTERISE)/history.log; \
	fi
	@set -o pipefail; $(call TIMED,crossings) \
	    $(call SIM_FLASH,crossings,$(FLASH_JOBS),$(CROSSINGS)) \
	    --samples 0 | tee $(CHARACTERISE)/crossings.log
	set -o pipefail; $(PYTHON) benches/flash_characterise.py $(CHARACTERISE) doc | tee $(CHARACTERISE)/table.txt

clean:
	rm -rf build
