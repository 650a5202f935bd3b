# ==========================================================================
# Makefile               BONAS builds, tests and sign-off
# ==========================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function step settle supply startup loop noise trim

.PHONY: all test unit build signoff cputime typical carray luts size clean

all: carray

# --------------------------------------------------------------------------
# Sources
# --------------------------------------------------------------------------
carray: cells/carray.spice

cells/carray.spice: cells/carray.tcl
	tclsh $< > $@

luts:
	$(MAKE) -C design luts

size:
	$(MAKE) -C design size

# --------------------------------------------------------------------------
# Layout of the OTA: Magic draws it from the kit's generators
# --------------------------------------------------------------------------
.PHONY: layout layout-png

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null
	@test -s build/layout/ota.gds || { echo "make layout: no build/layout/ota.gds"; exit 1; }

layout-png: layout
	klayout -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r layout/png.py

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------
test: unit build signoff cputime

unit:
	tclsh tests/all.tcl tests/design tests/trim tests/measure tests/benches tests/tools

build: carray size layout

# Each configuration runs whole. Only a last line of SIGNOFF PASS is
# signed off, and SIGNOFF OPEN lists what stands in signoff/pending.
# GNU time records the whole loop as one process, so every configuration
# and every fault rerun counts against the CPU budget.
signoff: carray layout
	@mkdir -p build
	/usr/bin/time -f 'wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S' -o build/signoff.time \
	    sh -c 'set -e; for config in $(CONFIGS); do \
	        echo "== signoff run $$config"; \
	        signoff run $$config; \
	    done'

# CPU seconds of the whole sign-off against 200 CPU-minutes, with the
# seconds of each bench
cputime:
	tclsh tools/cputime.tcl -limit 12000 build/signoff.time \
	    $(CONFIGS:signoff/%.toml=build/signoff/%)

# every bench of the whole filter at the typical corner, nominal devices
typical: carray layout
	@set -e; for bench in $(BENCHES); do \
	    signoff sim signoff/bonas.toml $$bench --corner tt --samples 0; \
	done

# each block's shortest bench once at the corner crossings, two runs at a time
.PHONY: crossings
crossings: carray layout
	signoff validate crossings/bonas.toml
	tclsh tools/crossings.tcl run crossings/runs.txt build/crossings
	tclsh tools/crossings.tcl table crossings/runs.txt build/crossings doc/crossings.rst

clean:
	rm -rf build
