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
CONFIGS  := signoff/primitives.toml signoff/comparator_slice.toml signoff/flash_5bit.toml
LIBTCL   := $(wildcard lib/tiles/*.tcl lib/cellgen/*.tcl)

# One run of the extracted flash peaks at about 3.0 GB, so the flash's
# configuration starts no more runs at once, at 3.3 GB each, than leave
# 2 GB of the machine's memory free.  nproc would count OMP_NUM_THREADS,
# which CI sets to 1, instead of the cores it may run on.
CORES      := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
MEMORY_MB  := $(shell awk '/^MemTotal/ {print int($$2 / 1024)}' /proc/meminfo)
FLASH_JOBS := $(shell j=$$(( ($(MEMORY_MB) - 2048) / 3300 )); echo $$(( j < $(CORES) ? (j < 1 ? 1 : j) : $(CORES) )))

GDS      := $(CELLS:%=build/gds/%.gds)
SPICE    := $(CELLS:%=build/spice/%.spice)

.PHONY: all build signoff test unit rings share clean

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
	@status=0; for config in $(CONFIGS); do \
	    jobs=""; case $$config in *flash_5bit*) jobs="-j $(FLASH_JOBS)";; esac; \
	    echo "== signoff run $$jobs $$config"; \
	    $(call TIMED,signoff run $$config) signoff run $$jobs $$config || status=1; \
	done; exit $$status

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

test: unit rings signoff
	$(MAKE) share

clean:
	rm -rf build
