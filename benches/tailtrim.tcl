#!/usr/bin/env tclsh
# ==========================================================================
# tailtrim.tcl           OTA tail current after trim over the reference spread
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] rewire.tcl]
source [file join [file dirname [info script]] spread.tcl]
source [file join [file dirname [info script]] .. trim design.tcl]

set root      [pwd]
set directory $env(SIGNOFF_DIR)
set target    $design::tail_current
set factors   {0.8 1.0 1.2}

# The tail pin leaves vss through a 0 V source inside the copy of bonas.
set circuit [rewire::bonas $root {tail tailsense} {{vtail tailsense vss 0}}]

# Tail current over one whole cycle, mid-phase to mid-phase, at the run's
# own supply and temperature. trim.ctl leaves the circuit reset there with
# the code held and the CMFB node started at its reference.
set reading {
tran 2n 3.3u 0 10n
meas tran tail_avg avg i(v.xdut.vtail) from=2.25u to=3.25u
}

# Trimmed at the test condition, then held at the corner
proc trimmed {name factor} {
    global root reading
    set text ".control\nalterparam iref_ua = [expr {2.0 * $factor}]\n.endc\n"
    append text ".include $root/benches/trim.ctl\n"
    append text ".control\n$reading"
    append text "echo \"result trimmed $name $&tail_avg code \$trim_code"
    append text " idd0 \$trim_idd0 idd15 \$trim_idd15\"\n.endc\n"
    return $text
}

proc parse {log name} {
    set number {([-+0-9.eE]+)}
    if {![regexp "result trimmed $name $number code (\\d+) idd0 $number idd15 $number" \
            $log - tail code idd0 idd15]} {
        puts stderr "tailtrim: no trimmed reading at iref x $name"
        exit 1
    }
    return [list $tail $code $idd0 $idd15]
}

cd $directory

# --------------------------------------------------------------------------
# Reference at 0.8, 1.0 and 1.2 of nominal
# --------------------------------------------------------------------------
set deck [rewire::deck "tail current against the reference spread" $circuit $root]
foreach factor $factors {
    append deck [trimmed [string map {. p} $factor] $factor]
}
append deck [rewire::finish $root]
set log [rewire::run tailtrim $deck]

set readings {}
set corner   {}
set errors   {}
foreach factor $factors {
    set name [string map {. p} $factor]
    lassign [parse $log $name] tail code idd0 idd15
    lappend readings [list $factor $idd0 $idd15]
    lappend corner   [list $factor $code $tail]
    lappend errors   [measure::percent_error $tail $target]
    puts [format "tail_ua_%s = %.4f" $name [expr {$tail * 1e6}]]
    puts [format "code_%s = %d" $name $code]
}

# --------------------------------------------------------------------------
# Reference at this die's worst rounding of the code
# --------------------------------------------------------------------------
# Predicted from the readings above and aimed 0.05 of a code inside the
# step. The predicted error takes the DAC gain as (20 + code) / 26, so the
# mismatch between the DAC's bits moves the reading from it by a few
# tenths of a point. A run that reads too far from the step edge is
# followed by another (spread::next). The run taken lies nearest the edge
# on the aimed side, so the others lie at a smaller error.
set worst [spread::worst $readings $corner $trim::target $target]
set factor [dict get $worst factor]
set tails {}
set taken {}
for {set attempt 1} {$attempt <= 4} {incr attempt} {
    set deck [rewire::deck "tail current at the worst rounding of the code" $circuit $root]
    append deck [trimmed worst $factor]
    append deck [rewire::finish $root]
    set log [rewire::run worst$attempt $deck]

    lassign [parse $log worst] tail code idd0 idd15
    set unrounded [trim::unrounded [expr {$idd15 - $idd0}] $trim::target]
    lappend tails [list $factor $unrounded $tail $code]

    set runs [lmap run $tails {lrange $run 0 1}]
    lassign [spread::next $readings $trim::target $worst $runs] action value
    if {$action eq "take"} {
        set taken [lindex $tails $value]
        break
    }
    set factor $value
}
if {![llength $taken]} {
    puts stderr [format "tailtrim: no run within reach of the step edge %.1f at code %d after %d runs" \
        [dict get $worst edge] [dict get $worst code] [llength $tails]]
    exit 1
}
lassign $taken factor unrounded tail code
lappend errors [measure::percent_error $tail $target]
puts [format "factor_worst = %.5f" $factor]
puts [format "unrounded_worst = %.3f" $unrounded]
puts [format "tail_ua_worst = %.4f" [expr {$tail * 1e6}]]
puts [format "code_worst = %d" $code]
puts [format "predicted_error_pct = %.3f" [expr {100.0 * [dict get $worst error]}]]
puts [format "worst_runs = %d" [llength $tails]]

puts [format "tail_error_pct = %.3f" [measure::worst $errors max]]
