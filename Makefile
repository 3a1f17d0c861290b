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
SECOND_SIZES := build/size/ringamp_g4_1p.sizes.tcl
SOURCES    := bin/staramp $(wildcard lib/staramp/*.tcl) $(SIZES)
BENCHES    := $(addprefix build/bench/,$(addsuffix .sp,step static noise supply startup))

.PHONY: all devices size netlist design layout views check-guard check-spec check-views signoff datasheet doc-datasheet mc test unit clean

all: netlist layout views

# ----------------------------------------------------------------------
# Device fits and sizing
# ----------------------------------------------------------------------

devices: build/devices/devices.tcl

build/devices/devices.tcl: bin/staramp $(wildcard lib/staramp/*.tcl) $(SPEC)
	tclsh bin/staramp devices $(SPEC)

# Both specifications are sized by the method, each printing its trace and
# its figures against the limits with every miss marked. Only the default
# one becomes the block.
size: build/size/ringamp.sizes.tcl $(SECOND_SIZES)

build/size/ringamp.sizes.tcl: bin/staramp $(wildcard lib/staramp/*.tcl) $(SPEC) $(HAND_SIZES) design/devices.tcl
	tclsh bin/staramp size $(SPEC) --base $(HAND_SIZES) --devices design/devices.tcl
	@echo

$(SECOND_SIZES): bin/staramp $(wildcard lib/staramp/*.tcl) $(SECOND) $(HAND_SIZES) design/devices.tcl
	tclsh bin/staramp size $(SECOND) --base $(HAND_SIZES) --devices design/devices.tcl --output $@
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

# copies the fresh sizes of both specifications over the committed ones,
# writes the block netlist of the default one, and copies it, the device
# fits, the LEF abstract and the settling model with its cards over the
# committed ones
design: build/devices/devices.tcl
	test -s build/size/ringamp.sizes.tcl
	test -s $(SECOND_SIZES)
	cp build/size/ringamp.sizes.tcl $(SIZES)
	cp $(SECOND_SIZES) design/ringamp_g4_1p.sizes.tcl
	$(MAKE) netlist
	cp build/netlist/ringamp.spice design/ringamp.spice
	cp build/devices/devices.tcl design/devices.tcl
	$(MAKE) build/views/ringamp.lef build/views/ringamp_settle.va
	mkdir -p views
	cp build/views/ringamp.lef build/views/ringamp_settle.va build/views/ringamp_settle.spice views/

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

layout: build/layout/ringamp.gds

build/layout/ringamp.gds: layout/ringamp.tcl $(SOURCES)
	mkdir -p build/layout
	STARAMP_SIZES=$(SIZES) $(MAGIC) layout/ringamp.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	test -s $@

# The LEF abstract of the built layout, and the settling model fitted to
# the extracted step runs with its cards. OpenVAF compiles the committed
# model, which signoff holds to the fresh one.
views: build/views/ringamp.lef build/views/ringamp_settle.va build/views/ringamp_settle.osdi

build/views/ringamp.lef: layout/lef.tcl build/layout/ringamp.gds
	mkdir -p build/views
	$(MAGIC) layout/lef.tcl < /dev/null > build/views/lef.log 2>&1 || { tail -n 40 build/views/lef.log; exit 1; }
	test -s $@

build/extracted/ringamp.spice: build/layout/ringamp.gds build/netlist/ringamp.spice signoff/ringamp.toml
	signoff extract signoff/ringamp.toml ringamp

build/views/ringamp_settle.va build/views/ringamp_settle.spice &: build/extracted/ringamp.spice build/bench/step.sp \
		lib/staramp/settle_model.va $(SOURCES) $(SPEC)
	tclsh bin/staramp views $(SPEC)

build/views/ringamp_settle.osdi: views/ringamp_settle.va
	mkdir -p build/views
	openvaf views/ringamp_settle.va -o $@

# the committed model against signoff's extracted step runs
check-views: build/views/ringamp_settle.osdi build/bench/step.sp
	tclsh bin/staramp views --check $(SPEC)

# closed tap rings around the input inverter
check-guard: build/layout/ringamp.gds
	$(PYTHON_EXE) layout/check_guard.py build/layout/ringamp.gds

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

# The run record names the commit and command of the sign-off run and the
# hash of its report, so the datasheet can refuse a report of another run.
signoff: devices netlist layout views build/size/ringamp.sizes.tcl $(SECOND_SIZES)
	signoff run signoff/ringamp.toml
	{ echo "commit = $$(git describe --always --dirty)"; \
	  echo "command = signoff run signoff/ringamp.toml"; \
	  echo "report_sha256 = $$(sha256sum build/signoff/ringamp/report.json | cut -d ' ' -f 1)"; \
	} > build/signoff/ringamp.run.txt

# the datasheet of the last sign-off run, and its copy into doc
datasheet:
	tclsh bin/staramp datasheet

doc-datasheet: datasheet
	cp build/datasheet/ringamp_datasheet.rst build/datasheet/*.png doc/

# Monte Carlo of the extracted block at the four yield corners of the
# locked limits, 500 fixed-seed samples each, not part of CI. CORNERS runs
# fewer while designing: make mc CORNERS=tt
MC_CORNERS := tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125
MC_SAMPLES := 500
CORNERS    ?= $(MC_CORNERS)

mc: netlist layout
	tclsh bin/staramp mc --samples $(MC_SAMPLES) --corners "$(CORNERS)"

unit:
	tclsh tests/all.tcl

# each step prints its wall time for the CI time record
timed = start=$$(date +%s); $(2); status=$$?; echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call timed,tests,$(MAKE) --no-print-directory unit)
	@$(call timed,specification,$(MAKE) --no-print-directory check-spec)
	@$(call timed,build,$(MAKE) --no-print-directory devices netlist layout views)
	@$(call timed,sizing,$(MAKE) --no-print-directory size)
	@$(call timed,guard check,$(MAKE) --no-print-directory check-guard)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(call timed,views check,$(MAKE) --no-print-directory check-views)
	@$(call timed,datasheet,$(MAKE) --no-print-directory datasheet)
	@echo "open rows of signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
