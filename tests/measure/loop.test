# ============================================================================
#  loop.test    Tian return ratio and phase margin
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ----------------------------------------------------------------------------
#  Analytic loop
# ----------------------------------------------------------------------------

# Inverting amplifier -a0 / (1 + s/w1) with output resistance ro drives the
# load rl || cl, whose voltage is the amplifier input. Cut between the
# amplifier output x and the load y, the return ratio is
#     T = a0 rl / (ro + rl) / ((1 + s/w1) (1 + s/w2)),  w2 = (ro + rl) / (ro rl cl)
set a0   1000.0
set ro   1000.0
set rl   10000.0
set fp1  1e3
set fp2  1e6
set cl   [expr {($ro + $rl) / (2 * $pi * $fp2 * $ro * $rl)}]
set gain [expr {$a0 * $rl / ($ro + $rl)}]

proc twoPoleAt {dc first second frequency} {
    set denominator [cmul [list 1.0 [expr {$frequency / $first}]] \
                          [list 1.0 [expr {$frequency / $second}]]]
    cdiv [list $dc 0.0] $denominator
}

proc twoPole {frequency} {
    twoPoleAt $::gain $::fp1 $::fp2 $frequency
}

# Nodal analysis of the probed loop. The series source sits between x and y
# with its positive terminal on the probe node, and the shunt source drives
# current into the probe node. Returns {v i}: the probe node voltage and the
# current from the probe node through the series source.
proc probeRun {frequency side source injected} {
    set s        [list 0.0 [expr {2 * $::pi * $frequency}]]
    set amplifier [cdiv [list $::a0 0.0] [list 1.0 [expr {$frequency / $::fp1}]]]
    set driver   [list [expr {1.0 / $::ro}] 0.0]
    set load     [cadd [list [expr {1.0 / $::rl}] 0.0] [cmul $s [list $::cl 0.0]]]
    set control  [cmul $amplifier $driver]

    # Current into the driver at x: (vx + amplifier vy) / ro. Current into the
    # load at y: load vy. Their sum is the injected current.
    if {$side eq "x"} {
        set offset [list $source 0.0]
    } else {
        set offset [list [expr {-$source}] 0.0]
    }
    # vx = vy + offset
    set total [cadd [cadd $driver $control] $load]
    set vy [cdiv [csub [list $injected 0.0] [cmul $driver $offset]] $total]
    set vx [cadd $vy $offset]
    set intoDriver [cadd [cmul $driver $vx] [cmul $control $vy]]
    set intoLoad   [cmul $load $vy]
    if {$side eq "x"} {
        return [list $vx $intoLoad]
    }
    return [list $vy $intoDriver]
}

proc probedT {frequency side} {
    lassign [probeRun $frequency $side 1.0 0.0] vvi ivi
    lassign [probeRun $frequency $side 0.0 1.0] vii iii
    measure::tian $vvi $ivi $vii $iii
}

set frequencies [decades 10 1e8 10]

test tian-analytic {probe on the driver side recovers T} {
    set worst 0.0
    foreach frequency $frequencies {
        set worst [expr {max($worst, [cdistance [probedT $frequency x] [twoPole $frequency]])}]
    }
    expr {$worst < 1e-6 ? "ok" : $worst}
} ok

test tian-mirrored {probe on the load side gives the same T} {
    set worst 0.0
    foreach frequency $frequencies {
        set worst [expr {max($worst, [cdistance [probedT $frequency y] [twoPole $frequency]])}]
    }
    expr {$worst < 1e-6 ? "ok" : $worst}
} ok

test tian-low-frequency {T is real and positive below the first pole} {
    lassign [probedT 0.1 x] re im
    list [relative $re $gain 1e-6] [expr {abs($im) < 1e-3 * $re}]
} {ok 1}

test tian-reversed-injection {a reversed shunt source changes T by more than 10 %} {
    lassign [probeRun 100.0 x 1.0 0.0] vvi ivi
    lassign [probeRun 100.0 x 0.0 -1.0] vii iii
    expr {[cdistance [measure::tian $vvi $ivi $vii $iii] [twoPole 100.0]] > 0.1}
} 1

test tian-ngspice {ngspice probe runs give the same T} {
    lassign [measure::read_columns [file join $cases tian_v.dat]] f vre vim - ire iim
    lassign [measure::read_columns [file join $cases tian_i.dat]] - vre2 vim2 - ire2 iim2
    set worst 0.0
    foreach frequency $f a $vre b $vim c $ire d $iim e $vre2 g $vim2 h $ire2 k $iim2 {
        set T [measure::tian [list $a $b] [list $c $d] [list $e $g] [list $h $k]]
        set worst [expr {max($worst, [cdistance $T [twoPole $frequency]])}]
    }
    expr {$worst < 1e-5 ? "ok" : $worst}
} ok

set index 0
foreach {arguments pattern} {
    {{1 0} {0 0} {0 0} {0 0}}       {*infinite return ratio}
    {{1} {0 0} {0 0} {0 0}}         {*vvi is not a {re im} pair*}
    {{1 0} {} {0 0} {0 0}}          {*ivi is not a {re im} pair*}
    {{1 0} {0 0} {1 2 3} {0 0}}     {*vii is not a {re im} pair*}
    {{1 0} {0 0} {0 0} {0 nan}}     {*iii is not a number: "nan"}
    {{1 0} {0 x} {0 0} {0 0}}       {*ivi is not a number: "x"}
} {
    test tian-refused-[incr index] "refused: $arguments" -body {
        measure::tian {*}$arguments
    } -returnCodes error -match glob -result "measure: $pattern"
}

# ----------------------------------------------------------------------------
#  Phase margin
# ----------------------------------------------------------------------------

# Unity-gain frequency and margin of the two-pole loop, from
# (1 + w^2/w1^2) (1 + w^2/w2^2) = dc^2 solved for w^2
proc twoPoleMargin {dc first second} {
    set a [expr {1.0 / ($first * $first * $second * $second)}]
    set b [expr {1.0 / ($first * $first) + 1.0 / ($second * $second)}]
    set c [expr {1.0 - $dc * $dc}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180.0 - (atan($crossing / $first) + atan($crossing / $second)) * 180 / $::pi}]
    list $crossing $margin
}

proc loopValues {frequencies command} {
    lmap frequency $frequencies {{*}$command $frequency}
}

test margin-two-pole {two-pole loop against the analytic margin} {
    set f [decades 10 1e9 20]
    set result [measure::phase_margin $f [loopValues $f twoPole]]
    lassign [twoPoleMargin $gain $fp1 $fp2] crossing margin
    list [near [dict get $result pm_deg] $margin 0.5] [relative [dict get $result ugf_hz] $crossing 0.01]
} {ok ok}

test margin-two-pole-wide {widely split poles give a large margin} {
    set f [decades 1 1e9 20]
    set result [measure::phase_margin $f [loopValues $f {twoPoleAt 100.0 10.0 1e7}]]
    lassign [twoPoleMargin 100.0 10.0 1e7] crossing margin
    list [near [dict get $result pm_deg] $margin 0.5] [relative [dict get $result ugf_hz] $crossing 0.01] \
         [expr {$margin > 85}]
} {ok ok 1}

test margin-two-pole-close {close poles give a small margin} {
    set f [decades 10 1e9 20]
    set result [measure::phase_margin $f [loopValues $f {twoPoleAt 1000.0 1e4 1e5}]]
    lassign [twoPoleMargin 1000.0 1e4 1e5] crossing margin
    list [near [dict get $result pm_deg] $margin 0.5] [relative [dict get $result ugf_hz] $crossing 0.01] \
         [expr {$margin < 15}]
} {ok ok 1}

proc threePole {frequency} {
    set denominator {1.0 0.0}
    foreach pole {1e3 1e5 2e5} {
        set denominator [cmul $denominator [list 1.0 [expr {$frequency / $pole}]]]
    }
    cdiv {1000.0 0.0} $denominator
}

test margin-negative {phase beyond -180 degrees unwraps to a negative margin} {
    set f [decades 10 1e9 40]
    set result [measure::phase_margin $f [loopValues $f threePole]]
    # crossing by bisection on |T| = 1
    set low 1e3
    set high 1e7
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [threePole $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 - (atan($low / 1e3) + atan($low / 1e5) + atan($low / 2e5)) * 180 / $::pi}]
    list [near [dict get $result pm_deg] $margin 0.5] [relative [dict get $result ugf_hz] $low 0.01] \
         [expr {$margin < 0}]
} {ok ok 1}

test margin-ngspice {margin from the ngspice probe runs} {
    lassign [measure::read_columns [file join $cases tian_v.dat]] f vre vim - ire iim
    lassign [measure::read_columns [file join $cases tian_i.dat]] - vre2 vim2 - ire2 iim2
    set T {}
    foreach a $vre b $vim c $ire d $iim e $vre2 g $vim2 h $ire2 k $iim2 {
        lappend T [measure::tian [list $a $b] [list $c $d] [list $e $g] [list $h $k]]
    }
    set result [measure::phase_margin $f $T]
    lassign [twoPoleMargin $gain $fp1 $fp2] crossing margin
    list [near [dict get $result pm_deg] $margin 0.5] [relative [dict get $result ugf_hz] $crossing 0.01]
} {ok ok}

test margin-files {margin read from the two probe files} {
    set result [measure::probe_margin [file join $cases tian_v.dat] [file join $cases tian_i.dat]]
    lassign [twoPoleMargin $gain $fp1 $fp2] crossing margin
    list [near [dict get $result pm_deg] $margin 0.5] [relative [dict get $result ugf_hz] $crossing 0.01]
} {ok ok}

test margin-files-missing {a missing probe file is refused} -body {
    measure::probe_margin [file join $cases tian_v.dat] [file join $cases no_such.dat]
} -returnCodes error -match glob -result "measure: *no_such.dat*"

test margin-exact-crossing {a sample exactly at |T| = 1} {
    set result [measure::phase_margin {1 10 100} {{4 0} {0 -1} {0 -0.5}}]
    list [near [dict get $result pm_deg] 90.0 1e-9] [near [dict get $result ugf_hz] 10.0 1e-9]
} {ok ok}

test margin-interpolated {crossing midway on log f} {
    # |T| falls from 2 to 0.5 between 100 Hz and 10 kHz, crossing at 1 kHz;
    # phase goes from -60 to -120 degrees, -90 at the crossing
    set T [list [list [expr {2 * cos(-$pi / 3)}] [expr {2 * sin(-$pi / 3)}]] \
                [list [expr {0.5 * cos(-2 * $pi / 3)}] [expr {0.5 * sin(-2 * $pi / 3)}]]]
    set result [measure::phase_margin {100 1e4} $T]
    list [near [dict get $result pm_deg] 90.0 1e-9] [relative [dict get $result ugf_hz] 1e3 1e-9]
} {ok ok}

set index 0
foreach {command pattern} {
    {measure::phase_margin $frequencies [loopValues $frequencies {twoPoleAt 0.5 1e3 1e6}]}
        {*below 1 at the lowest frequency}
    {measure::phase_margin [decades 1 1e3 10] [loopValues [decades 1 1e3 10] {twoPoleAt 1e6 1e3 1e6}]}
        {*never falls through 1*}
    {measure::phase_margin {1 10 100} {{-10 0} {-5 0} {-0.5 0}}}
        {*not a negative-feedback loop*}
    {measure::phase_margin {1 10 100} {{10 0} {5 0}}}
        {*one {re im} pair per frequency*}
    {measure::phase_margin {} {}}
        {*needs at least 2 values*}
    {measure::phase_margin {1 10 10} {{10 0} {5 0} {0.5 0}}}
        {*not increasing*}
    {measure::phase_margin {0 10 100} {{10 0} {5 0} {0.5 0}}}
        {*must be positive}
    {measure::phase_margin {1 10 100} {{10 0} {5} {0.5 0}}}
        {*T(1) is not a {re im} pair*}
    {measure::phase_margin {1 10 100} {{10 0} {5 0} {0.5 abc}}}
        {*T(2) is not a number: "abc"}
    {measure::phase_margin {1 10 100} {{10 0} {0 0} {0.5 0}}}
        {*T(1) is zero}
    {measure::phase_margin {1 1e1x 100} {{10 0} {5 0} {0.5 0}}}
        {*not a number: "1e1x"}
} {
    test margin-refused-[incr index] "refused: $command" -body $command \
        -returnCodes error -match glob -result "measure: $pattern"
}

cleanupTests
