# ==========================================================================
# spread.tcl             worst code rounding over the reference spread
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval spread {}

proc spread::Fail {message} {
    return -code error -errorcode {SPREAD INPUT} "spread: $message"
}

# A row of width numbers
proc spread::Row {row width what} {
    if {[llength $row] != $width} {
        Fail "$what row \"$row\" does not hold $width numbers"
    }
    foreach value $row {
        if {![string is double -strict $value]
                || [string tolower $value] in {nan inf -inf +inf}} {
            Fail "$what row \"$row\" holds \"$value\", not a number"
        }
    }
}

# Rows of numbers, sorted by their first column, which must rise strictly
proc spread::Rows {rows width what} {
    if {[llength $rows] < 2} {
        Fail "$what needs two rows or more, got [llength $rows]"
    }
    foreach row $rows {
        Row $row $width $what
    }
    set rows [lsort -real -index 0 $rows]
    foreach earlier [lrange $rows 0 end-1] later [lrange $rows 1 end] {
        if {[lindex $later 0] <= [lindex $earlier 0]} {
            Fail "$what has the factor [lindex $later 0] twice"
        }
    }
    return $rows
}

# Supply step idd15 - idd0 against the factor, rising with it
proc spread::Differences {readings} {
    set differences {}
    foreach row [Rows $readings 3 readings] {
        lassign $row factor idd0 idd15
        lappend differences [list $factor [expr {$idd15 - $idd0}]]
    }
    foreach earlier [lrange $differences 0 end-1] later [lrange $differences 1 end] {
        if {[lindex $later 1] <= [lindex $earlier 1] || [lindex $earlier 1] <= 0} {
            Fail "idd15 - idd0 must be positive and rise with the reference"
        }
    }
    return $differences
}

# Piecewise-linear value of column 1 at factor f, inside the rows' span
proc spread::Between {rows f} {
    return [measure::value_at [lmap row $rows {lindex $row 0}] \
                [lmap row $rows {lindex $row 1}] $f]
}

# Reference factor at which the unrounded code reaches x; the code falls as
# the factor rises
proc spread::Aim {differences target x} {
    set low  [lindex $differences 0 0]
    set high [lindex $differences end 0]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set code [trim::unrounded [Between $differences $middle] $target]
        if {$code > $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The reference factor of a die's largest tail error from rounding, with
# the code read at the test condition and held at the corner.
#   readings  {factor idd0 idd15} at the test condition, one row a factor
#   corner    {factor code tail} at the corner, one row a factor
#   target    supply step that the trim aims at
#   tail      design tail current
#   inside    how far inside the step edge the aim lies, in codes
# The extremes lie on either side of a step, and halves round up, so each
# aim lies a little inside the step. Returns a dict of factor, code and
# the predicted error as a fraction, with the aimed unrounded code and the
# step edge.
proc spread::worst {readings corner target tail {inside 0.05}} {
    if {![string is double -strict $inside] || $inside <= 0 || $inside >= 0.5} {
        Fail "an aim $inside of a code inside the step would cross the step"
    }
    if {![string is double -strict $target] || $target <= 0
            || ![string is double -strict $tail] || $tail <= 0} {
        Fail "target and tail must be positive currents"
    }

    # supply step and corner gain against the factor
    set differences [Differences $readings]
    set gains {}
    foreach row [Rows $corner 3 corner] {
        lassign $row factor code current
        lappend gains [list $factor [expr {$current / ($factor * [trim::gain $code])}]]
    }
    set low  [expr {max([lindex $differences 0 0], [lindex $gains 0 0])}]
    set high [expr {min([lindex $differences end 0], [lindex $gains end 0])}]
    set lowest  [trim::unrounded [Between $differences $high] $target]
    set highest [trim::unrounded [Between $differences $low] $target]

    # Each step edge between two codes gives two aims: just under it the
    # code rounds down (tail low), just over it the code rounds up.
    set best {}
    for {set edge $trim::lowest} {$edge < $trim::highest} {incr edge} {
        foreach {x code} [list [expr {$edge + 0.5 - $inside}] $edge \
                               [expr {$edge + 0.5 + $inside}] [expr {$edge + 1}]] {
            if {$x < $lowest || $x > $highest} {
                continue
            }
            set factor [Aim $differences $target $x]
            set reached [trim::unrounded [Between $differences $factor] $target]
            if {[trim::rounded $reached] != $code} {
                Fail [format "the aim at factor %.5f reads code %d, not %d" \
                    $factor [trim::rounded $reached] $code]
            }
            set error [expr {[Between $gains $factor] * $factor * [trim::gain $code] / $tail - 1.0}]
            if {![llength $best] || abs($error) > abs([dict get $best error])} {
                set best [dict create factor $factor code $code error $error \
                    unrounded $reached edge [expr {$edge + 0.5}] inside $inside]
            }
        }
    }
    if {![llength $best]} {
        Fail "no code step lies inside the reference spread"
    }
    return $best
}

# What to do after the runs so far at a die's worst rounding. Numerical
# noise in the readings can move a run's unrounded code by up to about a
# tenth of a code from the aim, so a run is taken when it reads the aimed
# code no further from the step edge than the aim plus 0.04 of a code. Otherwise the next
# factor brackets the edge between the nearest runs on either side of it,
# or moves the aim by the run's own miss.
#   worst     the dict of spread::worst
#   runs      {factor unrounded} of each run so far
# Returns {take INDEX} or {run FACTOR}.
proc spread::next {readings target worst runs} {
    set differences [Differences $readings]
    if {![llength $runs]} {
        Fail "no run at the worst rounding yet"
    }
    set code [dict get $worst code]
    set edge [dict get $worst edge]
    set aim  [dict get $worst unrounded]
    set reach [expr {[dict get $worst inside] + 0.04}]

    set near    {}
    set far     {}
    set index   -1
    foreach run $runs {
        incr index
        Row $run 2 run
        lassign $run factor unrounded
        set distance [expr {abs($unrounded - $edge)}]
        if {[trim::rounded $unrounded] == $code} {
            if {![llength $near] || $distance < [lindex $near 1]} {
                set near [list $index $distance $factor]
            }
        } elseif {![llength $far] || $distance < [lindex $far 1]} {
            set far [list $index $distance $factor]
        }
    }
    if {[llength $near] && [lindex $near 1] <= $reach} {
        return [list take [lindex $near 0]]
    }
    if {[llength $near] && [llength $far]} {
        return [list run [expr {0.5 * ([lindex $near 2] + [lindex $far 2])}]]
    }
    lassign [lindex $runs end] factor unrounded
    set miss [expr {$unrounded - [trim::unrounded [Between $differences $factor] $target]}]
    return [list run [Aim $differences $target [expr {$aim - $miss}]]]
}
