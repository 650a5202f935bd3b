#!/usr/bin/env tclsh
# ==========================================================================
# tailtrim.tcl           OTA tail current before and after trim
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] rewire.tcl]
source [file join [file dirname [info script]] .. trim design.tcl]

set root      [pwd]
set directory $env(SIGNOFF_DIR)
set target    $design::tail_current
set factors   {0.8 1.0 1.2}

# The tail pin leaves vss through a 0 V source inside the copy of bonas.
set circuit [rewire::bonas $root {tail tailsense} {{vtail tailsense vss 0}}]

set deck [rewire::deck "tail current against the reference spread" $circuit $root]

# Tail current over two whole cycles, mid-phase to mid-phase
set reading {
op
let tail_vbcm = v(xdut.vbcm)
alterparam cmfb0 = $&tail_vbcm
reset
tran 2n 4.3u 0 10n
meas tran tail_avg avg i(v.xdut.vtail) from=2.25u to=4.25u
}
foreach factor $factors {
    set name [string map {. p} $factor]
    append deck ".control\nalterparam iref_ua = [expr {2.0 * $factor}]\n.endc\n"
    append deck ".include $root/benches/trim.ctl\n"
    append deck ".control\n$reading"
    append deck "echo \"result trimmed $name $&tail_avg code \$trim_code\"\n"
    append deck "alterparam code = 6\nreset\n$reading"
    append deck "echo \"result untrimmed $name $&tail_avg\"\n.endc\n"
}
append deck [rewire::finish $root]

cd $directory
set log [rewire::run tailtrim $deck]

# Errors against the design tail current, worst of the three
set trimmedErrors   {}
set untrimmedErrors {}
foreach factor $factors {
    set name [string map {. p} $factor]
    if {![regexp "result trimmed $name (\\S+) code (\\d+)" $log - trimmed code]
            || ![regexp "result untrimmed $name (\\S+)" $log - untrimmed]} {
        puts stderr "tailtrim: no tail reading at iref x $factor"
        exit 1
    }
    lappend trimmedErrors   [measure::percent_error $trimmed $target]
    lappend untrimmedErrors [measure::percent_error $untrimmed $target]
    puts [format "tail_ua_%s = %.4f" $name [expr {$trimmed * 1e6}]]
    puts [format "code_%s = %d" $name $code]
}
puts [format "tail_error_pct = %.3f" [measure::worst $trimmedErrors max]]
puts [format "untrimmed_error_pct = %.3f" [measure::worst $untrimmedErrors max]]
