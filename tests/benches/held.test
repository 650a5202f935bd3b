# ============================================================================
#  held.test      held-phase closure on a known operating point
# ============================================================================
# The closure elements and the hold lines run in ngspice around fixed
# sources that stand in for cmfb, vcm and vbcm, with the clocked readings
# set by hand, so the held output has a known answer.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches held.tcl]

# Runs the closure of the given source around the stand-ins and returns the
# printed outp - cmfb and outn - cmfb, in mV
proc heldOutput {source offsetPh1 offsetPh2} {
    set folder [file join [temporaryDirectory] held[incr ::serial]]
    file delete -force $folder
    file mkdir $folder
    set deck "* held closure\n[held::parameters].param clkon=1 clklevel=0\n"
    append deck "vcmfb cmfb 0 0.6\nvvcm vcm 0 0.9\nvvbcm vbcm 0 0.52\n"
    foreach line [held::closure $source] {
        append deck "$line\n"
    }
    append deck ".control\nset num_threads=1\n"
    append deck "set clocked_cm1 = \"0.9\"\nset clocked_dm1 = \"0\"\nset clocked_off1 = \"$offsetPh1\"\n"
    append deck "set clocked_cm0 = \"0.9\"\nset clocked_dm0 = \"0\"\nset clocked_off0 = \"$offsetPh2\"\n"
    append deck [held::hold 1]
    append deck "let closed_p = (v(outp) - v(cmfb)) * 1000\nlet closed_n = (v(outn) - v(cmfb)) * 1000\n"
    append deck "print closed_p closed_n\n.endc\n.end\n"
    set channel [open [file join $folder held.sp] w]
    puts $channel $deck
    close $channel
    catch {exec sh -c "cd $folder && ngspice -b held.sp" 2>@1} log
    file delete -force $folder
    if {![regexp -line {^closed_p = (\S+)} $log - p] || ![regexp -line {^closed_n = (\S+)} $log - n]} {
        return "no output: $log"
    }
    return [format "%.3f %.3f" $p $n]
}
set serial 0

test clocked-ph1 {ph1 held takes the clocked run's out_cm - cmfb at the end of ph1} {
    heldOutput clocked 0.0123 -0.0040
} {12.300 12.300}

test clocked-other-order {the ph2 reading is not the one taken for ph1} {
    heldOutput clocked -0.0040 0.0123
} {-4.000 -4.000}

test precharge {with no clocked run the closure keeps vcm - vbcm} {
    heldOutput precharge 0.0123 -0.0040
} {380.000 380.000}

test closure-unknown {an unknown source is refused} -body {
    held::closure nominal
} -returnCodes error -result {held: closure source must be clocked or precharge, got "nominal"}

cleanupTests
