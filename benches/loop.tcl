#!/usr/bin/env tclsh
# ==========================================================================
# loop.tcl               differential and common-mode loop margins
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] rewire.tcl]
source [file join [file dirname [info script]] held.tcl]

set root      [pwd]
set directory $env(SIGNOFF_DIR)

# Probes
# The OTA drains leave the output net through a Tian probe on each side,
# which opens the differential and the common-mode loop at once.
set probes [held::probes]
set circuit [rewire::bonas $root {outp drvp outn drvn} [concat $probes [held::closure]]]

# ph2 held, then the four probe runs
set deck [rewire::deck "loop margins with ph2 held" $circuit $root]
append deck [held::parameters]
append deck ".include $root/benches/trim.ctl\n"
append deck ".control\n[held::clocked][held::hold 0][held::probe_runs xdut.]"
append deck ".endc\n[rewire::finish $root]"

cd $directory
held::check loop [rewire::run loop $deck] ph2

# Tian return ratio and margin of each loop
held::report_margins
