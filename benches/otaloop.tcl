#!/usr/bin/env tclsh
# ==========================================================================
# otaloop.tcl            OTA alone in the held phase-2 network
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] held.tcl]
source [file join [file dirname [info script]] rewire.tcl]
source [file join [file dirname [info script]] .. trim design.tcl]

set root      [pwd]
set directory $env(SIGNOFF_DIR)

# --------------------------------------------------------------------------
# Circuit
# --------------------------------------------------------------------------
# The OTA sees what it sees in the filter with ph2 held: C1 from the summing
# node to the joined bottom plates, C2 and C3 across it, the converter's
# 1 pF on each output. Tian probes sit between its drains and the output
# nets, as in the filter's loop bench.
set deck "* OTA alone, phase-2 loop\n"
append deck ".include $env(SIGNOFF_HEADER)\n"
append deck ".include $env(SIGNOFF_NETLIST)\n"
append deck ".include $root/cells/biasgen.spice\n"
append deck ".include $root/cells/carray.spice\n"
append deck {
.param code=6 vacp=0 vacn=0 iacp=0 iacn=0
vdd  vdd 0 {vdd}
vcms vcmsrc 0 {vdd/2}
rcm  vcmsrc vcm 1k
ccm  vcm 0 10p
iref 0 iref 2u

* trim code
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* ph2 held
vph1  ph1  0 0
vph1b ph1b 0 {vdd}
vph2  ph2  0 {vdd}
vph2b ph2b 0 0

xbias iref t3 t2 t1 t0 vbp vbpc vbnc vbn vbcm vcm vdd 0 biasgen
vtail tail 0 0
xota sumn sump drvp drvn outp outn cmfb tail vbp vbpc vbnc vbn vbcm vcm
+ ph1 ph1b ph2 ph2b vdd 0 ota
xcp sump x1p sump outp sump outp 0 carray
xcn sumn x1n sumn outn sumn outn 0 carray
rx1 x1p x1n 1
cloadp outp 0 1p
cloadn outn 0 1p

vprp drvp outp dc 0 ac {vacp}
vprn drvn outn dc 0 ac {vacn}
iprp 0 drvp dc 0 ac {iacp}
iprn 0 drvn dc 0 ac {iacn}
}
# The OTA alone has no clocked run, so its common-mode closure keeps the
# CMFB's precharge relation.
foreach line [held::closure precharge] {
    append deck "$line\n"
}

# --------------------------------------------------------------------------
# Control
# --------------------------------------------------------------------------
# The DAC gain law is the production trim's, so the code that brings the
# tail current's step from code 0 to 15 onto the design tail's step is the
# trimmed code.
append deck ".control\nset num_threads=1\n"
foreach code {0 15} {
    append deck "alterparam code = $code\nrusage totiter equations\nreset\nop\n"
    append deck "let tail_reading = i(vtail)\nset tail$code = \"\$&tail_reading\"\n"
}
append deck "set trim_code = `tclsh $root/trim/trim.tcl -target [design::tail_step] \$tail0 \$tail15`\n"
append deck {alterparam code = $trim_code
rusage totiter equations
reset
op
let output_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let tail_ua = i(vtail) * 1e6
echo "trim_code = $trim_code"
print output_cm tail_ua
}
append deck [held::probe_runs ""]
append deck ".endc\n[rewire::finish $root]"

cd $directory
set log [rewire::run otaloop $deck]

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
# A saturated OTA would still give a return ratio, so the held operating
# point must sit at vcm.
foreach name {trim_code output_cm tail_ua} {
    if {![regexp "(?:^|\\n)\\s*$name = (\\S+)" $log - $name]} {
        puts stderr "otaloop: no $name in the log"
        exit 1
    }
}
if {abs($output_cm) > 0.02} {
    puts stderr [format "otaloop: output common mode %.1f mV from vcm" [expr {$output_cm * 1e3}]]
    exit 1
}

# A stale trim target would leave the OTA stronger or weaker than the
# filter's, and its row would judge another amplifier.
set tail_error [design::tail_error [expr {$tail_ua * 1e-6}]]
if {abs($tail_error) > [design::one_step]} {
    puts stderr [format "otaloop: trimmed tail %.3f uA is %.1f %% from the design's %.3f uA, over one trim step" \
        $tail_ua [expr {100 * $tail_error}] [expr {$design::tail_current * 1e6}]]
    exit 1
}
puts "trim_code = $trim_code"
puts [format "tail_ua = %.3f" $tail_ua]
puts [format "op_cm_error_mv = %.2f" [expr {$output_cm * 1e3}]]

held::report_margins
