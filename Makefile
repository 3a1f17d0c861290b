# ----------------------------------------------------------------------
# Makefile            build, sign-off and tests of staramp
# ----------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES      := design/ringamp.sizes.tcl
HAND_SIZES := design/ringamp.hand.sizes.tcl
SPEC       := specs/ringamp_g2.tcl
SECOND     := specs/ringamp_g4_1p.tcl
SOURCES    := bin/staramp $(wildcard lib/staramp/*.tcl) $(SIZES)
BENCHES    := $(addprefix build/bench/,$(addsuffix .sp,step static noise supply startup))

.PHONY: all devices size netlist design layout check-guard check-spec signoff test unit clean

all: netlist layout

# ----------------------------------------------------------------------
# Device fits and sizing
# ----------------------------------------------------------------------

devices: build/devices/devices.tcl

build/devices/devices.tcl: bin/staramp $(wildcard lib/staramp/*.tcl) $(SPEC)
	tclsh bin/staramp devices $(SPEC)

# The default specification is sized by the method, and the second one
# gets its hand first cut with the predicted misses.
size: build/size/ringamp.sizes.tcl
	tclsh bin/staramp size --hand $(SECOND) --base $(HAND_SIZES) --devices design/devices.tcl

build/size/ringamp.sizes.tcl: bin/staramp $(wildcard lib/staramp/*.tcl) $(SPEC) $(HAND_SIZES) design/devices.tcl
	tclsh bin/staramp size $(SPEC) --base $(HAND_SIZES) --devices design/devices.tcl
	@echo

# the default specification against the locked limits
check-spec:
	set -o pipefail; tclsh bin/staramp spec $(SPEC) | $(PYTHON_EXE) specs/compare_limits.py - signoff/ringamp.limits.toml

# ----------------------------------------------------------------------
# Netlists and benches
# ----------------------------------------------------------------------

netlist: build/netlist/ringamp.spice

build/netlist/ringamp.spice $(BENCHES) &: $(SOURCES)
	tclsh bin/staramp netlist $(SIZES)

# copies the fresh sizes over the committed ones, writes the block netlist
# of them, and copies it and the device fits over the committed ones
design: build/devices/devices.tcl
	test -s build/size/ringamp.sizes.tcl
	cp build/size/ringamp.sizes.tcl $(SIZES)
	$(MAKE) netlist
	cp build/netlist/ringamp.spice design/ringamp.spice
	cp build/devices/devices.tcl design/devices.tcl

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

layout: build/layout/ringamp.gds

build/layout/ringamp.gds: layout/ringamp.tcl $(SOURCES)
	mkdir -p build/layout
	STARAMP_SIZES=$(SIZES) $(MAGIC) layout/ringamp.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	test -s $@

# closed tap rings around the input inverter
check-guard: build/layout/ringamp.gds
	$(PYTHON_EXE) layout/check_guard.py build/layout/ringamp.gds

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: devices netlist layout build/size/ringamp.sizes.tcl
	signoff run signoff/ringamp.toml

unit:
	tclsh tests/all.tcl

# each step prints its wall time for the CI time record
timed = start=$$(date +%s); $(2); status=$$?; echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call timed,tests,$(MAKE) --no-print-directory unit)
	@$(call timed,specification,$(MAKE) --no-print-directory check-spec)
	@$(call timed,build,$(MAKE) --no-print-directory devices netlist layout)
	@$(call timed,sizing,$(MAKE) --no-print-directory size)
	@$(call timed,guard check,$(MAKE) --no-print-directory check-guard)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@echo "open rows of signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
