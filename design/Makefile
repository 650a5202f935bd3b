# ----------------------------------------------------------------------
# Makefile  gm/ID tables and OTA sizing
# ----------------------------------------------------------------------

ROOT    := $(abspath $(CURDIR)/..)
LUTS    := $(ROOT)/build/luts
CORNERS := ss_85 tt_27 ss_m40 tt_85
STAMPS  := $(CORNERS:%=$(LUTS)/%.done)

.PHONY: luts size predict test clean

luts: $(STAMPS)

# One ngspice run per corner, so make -j2 builds two corners at once. The
# cell geometries come from gmid.tcl and the switch from cells/tgate.spice.
$(LUTS)/%.done: sweep.tcl luts.tcl gmid.tcl $(ROOT)/cells/tgate.spice
	tclsh luts.tcl $(LUTS) $*
	touch $@

size: luts
	tclsh size_ota.tcl -luts $(LUTS)

# The OTA as the netlist builds it, biased by the taps of biasgen
predict: luts
	tclsh size_ota.tcl -luts $(LUTS) -netlist $(ROOT)/cells/ota.spice

test:
	cd $(ROOT) && tclsh tests/all.tcl tests/design

clean:
	rm -rf $(LUTS)
