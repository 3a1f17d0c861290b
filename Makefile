# ----------------------------------------------------------------------
# Makefile            build, sign-off and tests of staramp
# ----------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES      := design/ringamp.sizes.tcl
SPEC       := specs/ringamp_g2.tcl
SPECS      := $(SPEC) specs/ringamp_g4_1p.tcl
SOURCES    := bin/staramp $(wildcard lib/staramp/*.tcl) $(SIZES)

.PHONY: all devices size netlist design layout check-guard check-spec signoff test unit clean

all: netlist layout

# ----------------------------------------------------------------------
# Device fits and hand sizing
# ----------------------------------------------------------------------

devices: build/devices/devices.tcl

build/devices/devices.tcl: bin/staramp $(wildcard lib/staramp/*.tcl) $(SPEC)
	tclsh bin/staramp devices $(SPEC)

# hand first cut of each specification, with its predicted figures
size:
	@for spec in $(SPECS); do tclsh bin/staramp size --hand $$spec || exit 1; echo; done

# the default specification against the locked limits
check-spec:
	set -o pipefail; tclsh bin/staramp spec $(SPEC) | $(PYTHON_EXE) specs/compare_limits.py - signoff/ringamp.limits.toml

# ----------------------------------------------------------------------
# Netlists and benches
# ----------------------------------------------------------------------

netlist: build/netlist/ringamp.spice

build/netlist/ringamp.spice build/bench/step.sp &: $(SOURCES)
	tclsh bin/staramp netlist $(SIZES)

# copies the fresh block netlist and device fits over the committed ones
design: build/netlist/ringamp.spice build/devices/devices.tcl
	cp build/netlist/ringamp.spice design/ringamp.spice
	cp build/devices/devices.tcl design/devices.tcl

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

layout: build/layout/ringamp.gds

build/layout/ringamp.gds: layout/ringamp.tcl $(SOURCES)
	mkdir -p build/layout
	$(MAGIC) layout/ringamp.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	test -s $@

# closed tap rings around the input inverter
check-guard: build/layout/ringamp.gds
	$(PYTHON_EXE) layout/check_guard.py build/layout/ringamp.gds

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: devices netlist layout
	signoff run signoff/ringamp.toml

unit:
	tclsh tests/all.tcl

# each step prints its wall time for the CI time record
timed = start=$$(date +%s); $(2); status=$$?; echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call timed,tests,$(MAKE) --no-print-directory unit)
	@$(call timed,specification,$(MAKE) --no-print-directory check-spec)
	@$(call timed,build,$(MAKE) --no-print-directory devices netlist layout)
	@$(call timed,hand sizing,$(MAKE) --no-print-directory size)
	@$(call timed,guard check,$(MAKE) --no-print-directory check-guard)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@echo "open rows of signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
