# ============================================================================
#  measure.tcl    waveform and loop measurements for the benches
# ============================================================================

source [file join [file dirname [file normalize [info script]]] .. tools complex.tcl]

namespace eval measure {
    variable pi       3.14159265358979323846
    variable largest  1.7976931348623157e308
    variable decimal  {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
#  Input checks
# ----------------------------------------------------------------------------

proc measure::Fail {message} {
    return -code error -errorcode {MEASURE INPUT} "measure: $message"
}

# Only plain decimal numbers are accepted, because Tcl itself would also take
# hex, leading-zero octal integers, nan and inf.
proc measure::Number {value what} {
    variable decimal
    variable largest
    if {![regexp "^$decimal\$" $value]} {
        Fail "$what is not a number: \"$value\""
    }
    set number [scan $value %g]
    if {abs($number) > $largest} {
        Fail "$what is out of range: \"$value\""
    }
    return $number
}

# The whole list is checked with one match, which is far faster than a call
# per value on long waveforms. The comma count rejects values that contain a
# comma themselves. Any failure is reported value by value.
proc measure::Numbers {values what {minimum 1}} {
    variable decimal
    variable largest
    if {[catch {llength $values} count]} {
        Fail "$what is not a list"
    }
    if {$count < $minimum} {
        Fail "$what needs at least $minimum values, got $count"
    }
    set joined "[join $values ,],"
    set commas [expr {[string length $joined] - [string length [string map {, {}} $joined]]}]
    if {$commas == $count && [regexp "^(?:$decimal,)*\$" $joined]} {
        # expr would read integers with leading zeros as octal
        if {[regexp {(?:^|,)[+-]?0[0-9]+,} $joined]} {
            set numbers [lmap value $values {scan $value %g}]
        } else {
            set numbers [lmap value $values {expr {double($value)}}]
        }
        if {[tcl::mathfunc::max {*}$numbers] <= $largest
                && [tcl::mathfunc::min {*}$numbers] >= -$largest} {
            return $numbers
        }
    }
    foreach value $values {
        Number $value $what
    }
    Fail "$what is not a list of numbers"
}

proc measure::Series {x y {xname x} {yname y}} {
    set x [Numbers $x $xname 2]
    set y [Numbers $y $yname 2]
    if {[llength $x] != [llength $y]} {
        Fail "$xname and $yname differ in length ([llength $x] and [llength $y])"
    }
    set previous [lindex $x 0]
    foreach value [lrange $x 1 end] {
        if {$value <= $previous} {
            Fail "$xname is not increasing at $value"
        }
        set previous $value
    }
    return [list $x $y]
}

proc measure::Window {x x0 x1} {
    set first [lindex $x 0]
    set last  [lindex $x end]
    if {$x1 <= $x0} {
        Fail "window \[$x0, $x1\] is empty or reversed"
    }
    if {$x0 < $first || $x1 > $last} {
        Fail "window \[$x0, $x1\] is outside the data \[$first, $last\]"
    }
}

proc measure::Complex {value what} {
    if {[catch {llength $value} count] || $count != 2} {
        Fail "$what is not a {re im} pair: \"$value\""
    }
    return [list [Number [lindex $value 0] $what] [Number [lindex $value 1] $what]]
}

# ----------------------------------------------------------------------------
#  Piecewise-linear helpers
# ----------------------------------------------------------------------------

# Index i of the segment with x(i) <= x0 <= x(i+1)
proc measure::Locate {x x0} {
    set low  0
    set high [expr {[llength $x] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $x $middle] <= $x0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::Interpolate {x y x0} {
    set index [Locate $x $x0]
    lassign [lrange $x $index [expr {$index + 1}]] xa xb
    lassign [lrange $y $index [expr {$index + 1}]] ya yb
    return [expr {$ya + ($yb - $ya) * ($x0 - $xa) / ($xb - $xa)}]
}

proc measure::Integral {x y x0 x1} {
    set first [Locate $x $x0]
    set last  [Locate $x $x1]
    set xa    $x0
    set ya    [Interpolate $x $y $x0]
    set total 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set xb [lindex $x $index]
        set yb [lindex $y $index]
        set total [expr {$total + 0.5 * ($xb - $xa) * ($ya + $yb)}]
        set xa $xb
        set ya $yb
    }
    set yb [Interpolate $x $y $x1]
    return [expr {$total + 0.5 * ($x1 - $xa) * ($ya + $yb)}]
}

# ----------------------------------------------------------------------------
#  Simulator output
# ----------------------------------------------------------------------------

# ngspice wrdata writes one row per point and, for every vector in turn, the
# scale followed by the value. A transient with v(a) v(b) gives the columns
# time, v(a), time, v(b). Complex vectors take two columns each, so an AC run
# with v(x) i(Vprobe) gives frequency, re v(x), im v(x), frequency, re i,
# im i. With wr_singlescale set the scale appears once, as the first column.
# The header line that wr_vecnames adds is rejected as non-numeric.
proc measure::read_columns {path} {
    if {![file isfile $path]} {
        Fail "no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # Lines are read as Tcl lists, which is fast. Braces, quotes and
    # backslashes would change that reading, and never occur in a number.
    set lines [split $text \n]
    if {[regexp {[\\{}"]} $text]} {
        set number 0
        foreach line $lines {
            incr number
            foreach field [regexp -all -inline {\S+} $line] {
                Number $field "field in $path line $number"
            }
        }
    }

    set width  0
    set number 0
    set rows   {}
    foreach line $lines {
        incr number
        set count [llength $line]
        if {!$count} {
            continue
        }
        if {!$width} {
            set width $count
        } elseif {$count != $width} {
            Fail "$path line $number has $count fields, expected $width"
        }
        lappend rows $number
    }
    if {!$width} {
        Fail "no data in $path"
    }

    set names {}
    for {set column 0} {$column < $width} {incr column} {
        lappend names field$column
    }
    set result {}
    foreach name $names {
        set column [lmap $names $text [list set $name]]
        if {[catch {Numbers $column column} numbers]} {
            foreach field $column row $rows {
                Number $field "field in $path line $row"
            }
            Fail "column [llength $result] of $path is not numeric"
        }
        lappend result $numbers
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Waveform measurements
# ----------------------------------------------------------------------------

proc measure::value_at {x y x0} {
    lassign [Series $x $y] x y
    set x0 [Number $x0 x0]
    if {$x0 < [lindex $x 0] || $x0 > [lindex $x end]} {
        Fail "x0 = $x0 is outside the data \[[lindex $x 0], [lindex $x end]\]"
    }
    return [Interpolate $x $y $x0]
}

# Instants at which the converter reads the held output, for the clock
# cycles first to last: 5 ns before the clock falls at (cycle + 0.5) us,
# at the end of ph1
proc measure::held_instants {first last} {
    foreach name {first last} {
        set value [Number [set $name] $name]
        if {$value != round($value) || $value < 0} {
            Fail "$name must be a whole cycle count, got [set $name]"
        }
        set $name [expr {int(round($value))}]
    }
    if {$last < $first} {
        Fail "the cycles run from $first back to $last"
    }
    set instants {}
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        lappend instants [expr {($cycle + 0.5) * 1e-6 - 5e-9}]
    }
    return $instants
}

proc measure::sample {x y instants} {
    lassign [Series $x $y] x y
    set instants [Numbers $instants instants]
    set first [lindex $x 0]
    set last  [lindex $x end]
    set values {}
    foreach instant $instants {
        if {$instant < $first || $instant > $last} {
            Fail "instant $instant is outside the data \[$first, $last\]"
        }
        lappend values [Interpolate $x $y $instant]
    }
    return $values
}

proc measure::integrate {x y x0 x1} {
    lassign [Series $x $y] x y
    set x0 [Number $x0 x0]
    set x1 [Number $x1 x1]
    Window $x $x0 $x1
    return [Integral $x $y $x0 $x1]
}

proc measure::average {x y x0 x1} {
    lassign [Series $x $y] x y
    set x0 [Number $x0 x0]
    set x1 [Number $x1 x1]
    Window $x $x0 $x1
    return [expr {[Integral $x $y $x0 $x1] / ($x1 - $x0)}]
}

proc measure::worst {values {direction max}} {
    set values [Numbers $values values]
    if {$direction ni {max min}} {
        Fail "direction must be max or min, got \"$direction\""
    }
    return [tcl::mathfunc::$direction {*}$values]
}

proc measure::wander {values} {
    set values [Numbers $values values 2]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Power of a density s over [x0, x1] after a gain and a first-order lowpass
# at corner: the integral of s gain^2 / (1 + (x / corner)^2)
proc measure::lowpass_power {x s gain corner x0 x1} {
    lassign [Series $x $s x density] x s
    set gain   [Number $gain gain]
    set corner [Number $corner corner]
    if {$corner <= 0} {
        Fail "corner must be positive, got $corner"
    }
    set weighted [lmap xi $x si $s {
        expr {$si * $gain * $gain / (1.0 + ($xi / $corner) ** 2)}
    }]
    return [integrate $x $weighted $x0 $x1]
}

# ----------------------------------------------------------------------------
#  Errors and noise arithmetic
# ----------------------------------------------------------------------------

# Percentage by which value misses target, either way
proc measure::percent_error {value target} {
    set value  [Number $value value]
    set target [Number $target target]
    if {$target == 0} {
        Fail "target must not be zero"
    }
    return [expr {100.0 * abs($value / $target - 1.0)}]
}

# Power of noise frozen once a cycle and carried on by the pole p of the
# damped integrator, summed over every later sample: power / (1 - p^2)
proc measure::held_power {power pole} {
    set power [Number $power power]
    set pole  [Number $pole pole]
    if {$pole <= 0 || $pole >= 1} {
        Fail "pole must lie between 0 and 1, got $pole"
    }
    return [expr {$power / (1.0 - $pole * $pole)}]
}

# kT/C noise power of the damped integrator over both halves,
# 4 kT (C1 + C3) / ((C2 + C3)^2 (1 - p^2)) with p = C2 / (C2 + C3)
proc measure::ktc_power {kT c1 c2 c3} {
    foreach name {kT c1 c2 c3} {
        set $name [Number [set $name] $name]
        if {[set $name] <= 0} {
            Fail "$name must be positive"
        }
    }
    set pole [expr {$c2 / ($c2 + $c3)}]
    return [held_power [expr {4.0 * $kT * ($c1 + $c3) / ($c2 + $c3) ** 2}] $pole]
}

# ----------------------------------------------------------------------------
#  Edges and readiness
# ----------------------------------------------------------------------------

# Times at which y passes level upwards (rise) or downwards (fall)
proc measure::crossings {x y level direction} {
    lassign [Series $x $y] x y
    set level [Number $level level]
    if {$direction ni {rise fall}} {
        Fail "direction must be rise or fall, got \"$direction\""
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set times {}
    set xa [lindex $x 0]
    set ya [expr {$sign * ([lindex $y 0] - $level)}]
    foreach xb [lrange $x 1 end] yb [lrange $y 1 end] {
        set yb [expr {$sign * ($yb - $level)}]
        if {$ya < 0.0 && $yb >= 0.0} {
            lappend times [expr {$xa + ($xb - $xa) * (-$ya) / ($yb - $ya)}]
        }
        set xa $xb
        set ya $yb
    }
    return $times
}

# Earliest time from which every later deviation stays within limit
proc measure::settled_after {times deviations limit} {
    lassign [Series $times $deviations times deviations] times deviations
    set limit [Number $limit limit]
    if {$limit <= 0} {
        Fail "limit must be positive, got $limit"
    }
    if {abs([lindex $deviations end]) > $limit} {
        Fail "the last value [lindex $deviations end] is outside +-$limit, so it never settles"
    }
    set ready [lindex $times 0]
    foreach time $times deviation $deviations {
        if {abs($deviation) > $limit} {
            set ready {}
        } elseif {$ready eq {}} {
            set ready $time
        }
    }
    return $ready
}

# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------

# Time after start of the last excursion of v beyond target +- band
proc measure::Settle {t v start end target band} {
    set first [Locate $t $start]
    set last  [Locate $t $end]
    set laterTime      $end
    set laterDeviation 0.0

    for {set index $last} {$index >= $first} {incr index -1} {
        set time [lindex $t $index]
        if {$time >= $end} {
            continue
        }
        if {$time <= $start} {
            set time  $start
            set value [Interpolate $t $v $start]
        } else {
            set value [lindex $v $index]
        }
        set deviation [expr {$value - $target}]
        if {abs($deviation) > $band} {
            set edge [expr {$deviation > 0 ? $band : -$band}]
            set fraction [expr {($deviation - $edge) / ($deviation - $laterDeviation)}]
            return [expr {$time + $fraction * ($laterTime - $time) - $start}]
        }
        if {$time == $start} {
            break
        }
        set laterTime      $time
        set laterDeviation $deviation
    }
    return 0.0
}

proc measure::phase_settling {t v phases tol min_step} {
    lassign [Series $t $v t v] t v
    set tol      [Number $tol tol]
    set min_step [Number $min_step min_step]
    if {$tol <= 0 || $tol >= 1} {
        Fail "tol must lie between 0 and 1, got $tol"
    }
    if {$min_step < 0} {
        Fail "min_step must not be negative, got $min_step"
    }
    if {[catch {llength $phases} count] || $count == 0} {
        Fail "phases must be a non-empty list of {start end} pairs"
    }

    set steps    {}
    set times    {}
    set bands    {}
    set counted  {}
    set worst      -1.0
    set worstIndex -1
    set index 0
    foreach phase $phases {
        if {[catch {llength $phase} size] || $size != 2} {
            Fail "phase $index is not a {start end} pair: \"$phase\""
        }
        set start [Number [lindex $phase 0] "phase $index start"]
        set end   [Number [lindex $phase 1] "phase $index end"]
        if {$end <= $start} {
            Fail "phase $index ends at $end, before it starts at $start"
        }
        if {$start < [lindex $t 0] || $end > [lindex $t end]} {
            Fail "phase $index \[$start, $end\] is outside the data"
        }

        set final [Interpolate $t $v $end]
        set step  [expr {$final - [Interpolate $t $v $start]}]
        lappend steps $step
        if {abs($step) <= $min_step} {
            lappend times   {}
            lappend bands   {}
            lappend counted 0
            incr index
            continue
        }

        set band [expr {$tol * abs($step)}]
        set time [Settle $t $v $start $end $final $band]
        lappend times   $time
        lappend bands   $band
        lappend counted 1
        if {$time > $worst} {
            set worst      $time
            set worstIndex $index
        }
        incr index
    }

    if {$worstIndex < 0} {
        Fail "no phase has a step larger than min_step = $min_step"
    }
    return [dict create worst $worst worst_index $worstIndex \
                step $steps settling $times band $bands counted $counted]
}

# Integration phases as {start end} pairs: from ph2 rising through half the
# supply to ph2e first leaving the rail (99 % of the supply). The summing-node
# switches begin to open inside that edge, and their charge would be read as
# an unsettled output if the phase ended any later. The rail is the median
# of ph2's high samples, because the clock edges overshoot the supply by
# tens of mV and a level taken from the peak would lie above the rail.
proc measure::integration_phases {t ph2 ph2e} {
    lassign [Series $t $ph2 t ph2] t ph2
    lassign [Series $t $ph2e t ph2e] t ph2e
    set peak [worst $ph2 max]
    if {$peak <= 0} {
        Fail "ph2 never rises above 0 V"
    }
    set high [lsort -real [lmap v $ph2 {expr {$v > 0.5 * $peak ? $v : [continue]}}]]
    set supply [lindex $high [expr {[llength $high] / 2}]]
    set starts [crossings $t $ph2 [expr {0.5 * $supply}] rise]
    set ends   [crossings $t $ph2e [expr {0.99 * $supply}] fall]
    set phases {}
    foreach start $starts {
        foreach end $ends {
            if {$end > $start} {
                lappend phases [list $start $end]
                break
            }
        }
    }
    if {![llength $phases]} {
        Fail "no ph2 rise is followed by a fall of ph2e"
    }
    return $phases
}

# ----------------------------------------------------------------------------
#  Step response fit
# ----------------------------------------------------------------------------

# Least-squares A and B of values(n) = A + B p^n at a fixed p, with the sum of
# squared residuals
proc measure::Project {values p} {
    set count [llength $values]
    set powers {}
    set power 1.0
    foreach value $values {
        lappend powers $power
        set power [expr {$power * $p}]
    }
    set meanPower [expr {[tcl::mathop::+ {*}$powers] / $count}]
    set meanValue [expr {[tcl::mathop::+ {*}$values] / $count}]

    set spread 0.0
    set product 0.0
    foreach power $powers value $values {
        set spread  [expr {$spread + ($power - $meanPower) ** 2}]
        set product [expr {$product + ($power - $meanPower) * ($value - $meanValue)}]
    }
    set b [expr {$product / $spread}]
    set a [expr {$meanValue - $b * $meanPower}]

    set residual 0.0
    foreach power $powers value $values {
        set residual [expr {$residual + ($value - $a - $b * $power) ** 2}]
    }
    return [list $a $b $residual]
}

proc measure::geometric_fit {values} {
    set values [Numbers $values values 4]
    if {[tcl::mathfunc::max {*}$values] == [tcl::mathfunc::min {*}$values]} {
        Fail "values are constant, so no geometric decay can be fitted"
    }

    # coarse scan
    set grid 1000
    set bestIndex 0
    set bestResidual Inf
    for {set index 1} {$index < $grid} {incr index} {
        set residual [lindex [Project $values [expr {double($index) / $grid}]] 2]
        if {$residual < $bestResidual} {
            set bestResidual $residual
            set bestIndex    $index
        }
    }
    if {$bestIndex <= 1 || $bestIndex >= $grid - 1} {
        Fail "best p = [expr {double($bestIndex) / $grid}] sits at an end of (0, 1)"
    }

    # golden-section refinement
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low   [expr {($bestIndex - 1.0) / $grid}]
    set high  [expr {($bestIndex + 1.0) / $grid}]
    set left  [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set leftResidual  [lindex [Project $values $left] 2]
    set rightResidual [lindex [Project $values $right] 2]
    for {set iteration 0} {$iteration < 80 && $high - $low > 1e-13} {incr iteration} {
        if {$leftResidual <= $rightResidual} {
            set high  $right
            set right $left
            set rightResidual $leftResidual
            set left  [expr {$high - $ratio * ($high - $low)}]
            set leftResidual [lindex [Project $values $left] 2]
        } else {
            set low   $left
            set left  $right
            set leftResidual $rightResidual
            set right [expr {$low + $ratio * ($high - $low)}]
            set rightResidual [lindex [Project $values $right] 2]
        }
    }

    set p [expr {0.5 * ($low + $high)}]
    lassign [Project $values $p] a b residual
    return [list $a $b $p [expr {sqrt($residual / [llength $values])}]]
}

proc measure::corner_from_pole {p fs} {
    variable pi
    set p  [Number $p p]
    set fs [Number $fs fs]
    if {$p <= 0 || $p >= 1} {
        Fail "p must lie between 0 and 1, got $p"
    }
    if {$fs <= 0} {
        Fail "fs must be positive, got $fs"
    }
    return [expr {$fs * log(1.0 / $p) / (2.0 * $pi)}]
}

# ----------------------------------------------------------------------------
#  Sampled tone
# ----------------------------------------------------------------------------

# Least-squares fit of offset + amplitude cos(2 pi f t + phase) to samples
# taken at known instants
proc measure::tone {instants samples frequency} {
    variable pi
    lassign [Series $instants $samples instants samples] instants samples
    set frequency [Number $frequency frequency]
    if {[llength $instants] < 4} {
        Fail "tone needs at least 4 samples, got [llength $instants]"
    }
    if {$frequency <= 0} {
        Fail "frequency must be positive, got $frequency"
    }

    # normal equations on the basis 1, cos, sin
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach instant $instants value $samples {
        set angle [expr {2.0 * $pi * $frequency * $instant}]
        set basis [list 1.0 [expr {cos($angle)}] [expr {sin($angle)}]]
        for {set row 0} {$row < 3} {incr row} {
            set weight [lindex $basis $row]
            lset vector $row [expr {[lindex $vector $row] + $weight * $value}]
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column \
                    [expr {[lindex $matrix $row $column] + $weight * [lindex $basis $column]}]
            }
        }
    }
    lassign [Solve3 $matrix $vector] offset cosine sine

    set residual 0.0
    foreach instant $instants value $samples {
        set angle [expr {2.0 * $pi * $frequency * $instant}]
        set residual [expr {$residual + ($value - $offset - $cosine * cos($angle)
                                         - $sine * sin($angle)) ** 2}]
    }
    return [dict create \
        amplitude [expr {hypot($cosine, $sine)}] \
        phase_deg [expr {atan2(-$sine, $cosine) * 180.0 / $pi}] \
        offset    $offset \
        rms       [expr {sqrt($residual / [llength $samples])}]]
}

# Gaussian elimination on the 3 x 3 normal equations. They are symmetric and
# positive definite, so no pivoting is needed.
proc measure::Solve3 {matrix vector} {
    set scale [tcl::mathfunc::max {*}[concat {*}$matrix]]
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set diagonal [lindex $matrix $pivot $pivot]
        if {$diagonal <= 1e-12 * $scale} {
            Fail "the samples cannot separate the tone from the offset at this frequency"
        }
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / $diagonal}]
            for {set column $pivot} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                                                - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }

    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < 3} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# ----------------------------------------------------------------------------
#  Loop gain
# ----------------------------------------------------------------------------

# Probe polarity. The loop is cut between the driver output (node x) and the
# load (node y). The series source has its positive terminal on x, and the
# shunt source drives current from ground into x:
#     Vprobe x y DC 0 AC 1      (AC 0 in the current-injection run)
#     Iprobe 0 x DC 0 AC 0      (AC 1 in the current-injection run)
# vvi and vii are v(x). ivi and iii are i(Vprobe) as ngspice reports it, the
# current from x through the source into y. A probe turned around, with the
# positive terminal, the injection and both readings on the load side, gives
# the same T. T = X / (1 - X) with X = 2 (ivi vii - vvi iii) + vvi + iii, and
# T is real and positive at low frequency for a negative-feedback loop.
proc measure::tian {vvi ivi vii iii} {
    foreach name {vvi ivi vii iii} {
        set $name [Complex [set $name] $name]
    }
    set product [complex::subtract [complex::multiply $ivi $vii] [complex::multiply $vvi $iii]]
    set x [complex::add [complex::add $product $product] [complex::add $vvi $iii]]
    set rest [complex::subtract {1.0 0.0} $x]
    if {[lindex $rest 0] == 0 && [lindex $rest 1] == 0} {
        Fail "probe quantities give an infinite return ratio"
    }
    return [complex::divide $x $rest]
}

proc measure::phase_margin {freqs T} {
    variable pi
    set freqs [Numbers $freqs freqs 2]
    if {[catch {llength $T} count] || $count != [llength $freqs]} {
        Fail "T must hold one {re im} pair per frequency ([llength $freqs])"
    }
    if {[lindex $freqs 0] <= 0} {
        Fail "frequencies must be positive"
    }
    set previous 0.0
    foreach frequency $freqs {
        if {$frequency <= $previous} {
            Fail "freqs is not increasing at $frequency"
        }
        set previous $frequency
    }

    # magnitude and unwrapped phase
    set magnitudes {}
    set phases {}
    set index 0
    foreach value $T {
        lassign [Complex $value "T($index)"] re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            Fail "T($index) is zero"
        }
        set phase [expr {atan2($im, $re)}]
        if {$index > 0} {
            set phase [expr {$phase - 2.0 * $pi * round(($phase - $lastPhase) / (2.0 * $pi))}]
        }
        lappend magnitudes $magnitude
        lappend phases $phase
        set lastPhase $phase
        incr index
    }

    if {[lindex $magnitudes 0] < 1} {
        Fail "|T| = [lindex $magnitudes 0] is below 1 at the lowest frequency"
    }
    # A phase near 180 degrees at the lowest frequency means positive feedback
    # or a reversed probe, so no margin is reported.
    if {abs([lindex $phases 0]) > 0.75 * $pi} {
        Fail "T is not a negative-feedback loop at the lowest frequency\
              (phase [expr {[lindex $phases 0] * 180.0 / $pi}] degrees)"
    }

    set below -1
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $magnitudes $index] < 1} {
            set below $index
            break
        }
    }
    if {$below < 0} {
        Fail "|T| never falls through 1 below [lindex $freqs end] Hz"
    }

    # crossing, linear in log f
    set above [expr {$below - 1}]
    set logAbove [expr {log([lindex $magnitudes $above])}]
    set logBelow [expr {log([lindex $magnitudes $below])}]
    set fraction [expr {$logAbove / ($logAbove - $logBelow)}]
    set fa [lindex $freqs $above]
    set fb [lindex $freqs $below]
    set crossing [expr {exp(log($fa) + $fraction * (log($fb) - log($fa)))}]
    set phase [expr {[lindex $phases $above]
                     + $fraction * ([lindex $phases $below] - [lindex $phases $above])}]

    return [dict create pm_deg [expr {180.0 + $phase * 180.0 / $pi}] ugf_hz $crossing]
}

# Margin of a loop from the two probe runs that ngspice wrote with wrdata
# (frequency, probe voltage, frequency, probe current, each re and im), the
# first with voltage and the second with current injection
proc measure::probe_margin {voltage_path current_path} {
    lassign [read_columns $voltage_path] freqs vvr vvi - ivr ivi
    lassign [read_columns $current_path] other cvr cvi - cir cii
    if {[llength $other] != [llength $freqs]} {
        Fail "$current_path has [llength $other] points, $voltage_path [llength $freqs]"
    }
    set ratio {}
    foreach a $vvr b $vvi c $ivr d $ivi e $cvr f $cvi g $cir h $cii {
        lappend ratio [tian [list $a $b] [list $c $d] [list $e $f] [list $g $h]]
    }
    return [phase_margin $freqs $ratio]
}

# ----------------------------------------------------------------------------
#  Spectrum, slew and fits
# ----------------------------------------------------------------------------

# Total harmonic distortion in dBc of a record taken once a clock that holds
# exactly periods whole periods of the tone. Harmonics 2 to count are read
# at their own bins, folded about half the clock rate.
proc measure::thd {samples periods {count 10}} {
    variable pi
    set samples [Numbers $samples samples 8]
    set periods [Number $periods periods]
    set count   [Number $count count]
    set length  [llength $samples]
    if {$periods != round($periods) || $periods < 1 || 2 * $periods >= $length} {
        Fail "periods must be a whole number from 1 to below half of $length, got $periods"
    }
    if {$count != round($count) || $count < 2} {
        Fail "count must be a whole number of at least 2, got $count"
    }
    set periods [expr {int(round($periods))}]
    set count   [expr {int(round($count))}]

    set powers {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set bin [expr {($harmonic * $periods) % $length}]
        if {2 * $bin > $length} {
            set bin [expr {$length - $bin}]
        }
        if {$harmonic > 1 && ($bin == 0 || $bin == $periods)} {
            Fail "harmonic $harmonic folds onto [expr {$bin ? "the tone" : "DC"}] in $length samples"
        }
        set re 0.0
        set im 0.0
        set step [expr {2.0 * $pi * $bin / $length}]
        set index 0
        foreach value $samples {
            set re [expr {$re + $value * cos($step * $index)}]
            set im [expr {$im - $value * sin($step * $index)}]
            incr index
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }

    # A tone below the rounding of the record's own level is no tone.
    set tone [lindex $powers 0]
    set rest [tcl::mathop::+ {*}[lrange $powers 1 end]]
    set level [tcl::mathop::+ {*}[lmap value $samples {expr {$value * $value}}]]
    if {$tone <= 1e-20 * $length * $level} {
        Fail "the record holds no tone at $periods periods"
    }
    if {$rest == 0} {
        Fail "the record holds no harmonic power at all"
    }
    return [expr {10.0 * log10($rest / $tone)}]
}

# Fastest change of y over any span, in either direction, from the
# piecewise-linear waveform
proc measure::slew {x y span} {
    lassign [Series $x $y] x y
    set span [Number $span span]
    if {$span <= 0} {
        Fail "span must be positive, got $span"
    }
    set last [expr {[lindex $x end] - $span}]
    if {$last < [lindex $x 0]} {
        Fail "span $span is longer than the data"
    }
    set fastest 0.0
    foreach start $x {
        if {$start > $last} {
            break
        }
        set change [expr {[Interpolate $x $y [expr {$start + $span}]] - [Interpolate $x $y $start]}]
        set fastest [expr {max($fastest, abs($change) / $span)}]
    }
    return $fastest
}

# Capacitance from one AC point: the current into a node over jw times the
# node voltage, each a {re im} pair
proc measure::capacitance {frequency voltage current} {
    variable pi
    set frequency [Number $frequency frequency]
    if {$frequency <= 0} {
        Fail "frequency must be positive, got $frequency"
    }
    set admittance [complex::divide [Complex $current current] [Complex $voltage voltage]]
    lassign $admittance conductance susceptance
    set capacitance [expr {$susceptance / (2.0 * $pi * $frequency)}]
    if {$capacitance <= 0} {
        Fail "the node is not capacitive (admittance $conductance + j $susceptance)"
    }
    if {abs($conductance) > 0.01 * abs($susceptance)} {
        Fail "the node is lossy (admittance $conductance + j $susceptance)"
    }
    return $capacitance
}

# Least-squares polynomial a0 + a1 x + ... + an x^n, with the rms residual.
# x is scaled to [-1, 1] before the normal equations are solved, to keep
# them well conditioned.
proc measure::polyfit {x y degree} {
    lassign [Series $x $y] x y
    set degree [Number $degree degree]
    if {$degree != round($degree) || $degree < 0} {
        Fail "degree must be a whole number, got $degree"
    }
    set degree [expr {int(round($degree))}]
    set size   [expr {$degree + 1}]
    if {[llength $x] < 2 * $size} {
        Fail "a degree $degree fit needs at least [expr {2 * $size}] points, got [llength $x]"
    }
    set scale [expr {max(abs([lindex $x 0]), abs([lindex $x end]))}]

    # normal equations, scaled
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach xi $x yi $y {
        set u [expr {$xi / $scale}]
        set powers {}
        set power 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $power
            set power [expr {$power * $u}]
        }
        for {set row 0} {$row < $size} {incr row} {
            set weight [lindex $powers $row]
            lset vector $row [expr {[lindex $vector $row] + $weight * $yi}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column \
                    [expr {[lindex $matrix $row $column] + $weight * [lindex $powers $column]}]
            }
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12 * [llength $x]} {
            Fail "the points cannot fix a degree $degree polynomial"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        set diagonal [lindex $matrix $pivot $pivot]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / $diagonal}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                                                - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set scaled [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $scaled $column]}]
        }
        lset scaled $row [expr {$sum / [lindex $matrix $row $row]}]
    }

    # back to x, and the residual
    set coefficients {}
    set k 0
    foreach value $scaled {
        lappend coefficients [expr {$value / $scale ** $k}]
        incr k
    }
    set residual 0.0
    foreach xi $x yi $y {
        set fitted 0.0
        foreach coefficient [lreverse $coefficients] {
            set fitted [expr {$fitted * $xi + $coefficient}]
        }
        set residual [expr {$residual + ($yi - $fitted) ** 2}]
    }
    return [list $coefficients [expr {sqrt($residual / [llength $x])}]]
}
