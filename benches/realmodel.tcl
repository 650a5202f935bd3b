# ==========================================================================
# realmodel.tcl          model parameters, Icarus runs and model figures
# ==========================================================================

namespace eval realmodel {
    variable names {C1 C2 C3 CP S0 S1 S2 S3 S4 S5 TAU1 TAU2 SLEW IREF_REF CODE_REF}
}

proc realmodel::Fail {message} {
    return -code error -errorcode {REALMODEL INPUT} "realmodel: $message"
}

# --------------------------------------------------------------------------
# Parameters from the block runs
# --------------------------------------------------------------------------

# Capacitance of each array from the AC currents of its own source (columns
# frequency, re, im of each i(v) as wrdata writes them). ngspice gives the
# current into the source's positive terminal, so the capacitor takes its
# negative.
proc realmodel::arrays {path} {
    set columns [measure::read_columns $path]
    if {[llength $columns] != 15} {
        realmodel::Fail "$path has [llength $columns] columns, expected 15"
    }
    lassign $columns frequency sumpr sumpi - sumnr sumni
    set frequency [lindex $frequency 0]
    set result {}
    foreach name {C1 C2 C3} first {6 9 12} {
        set re [lindex $columns [expr {$first + 1}] 0]
        set im [lindex $columns [expr {$first + 2}] 0]
        dict set result $name [measure::capacitance $frequency {1 0} [list [expr {-$re}] [expr {-$im}]]]
    }

    # One unit of AC current enters sump and leaves sumn, so each side
    # takes twice the current over the differential voltage.
    set differential [list [expr {[lindex $sumpr 0] - [lindex $sumnr 0]}] \
                           [expr {[lindex $sumpi 0] - [lindex $sumni 0]}]]
    set total [measure::capacitance $frequency $differential {2 0}]
    set parasitic [expr {$total - [dict get $result C1] - [dict get $result C2] - [dict get $result C3]}]
    if {$parasitic <= 0} {
        realmodel::Fail "the summing node holds [format %.4g $total] F, no more than its arrays"
    }
    dict set result CP $parasitic
    return $result
}

# Summing-node voltage against output over the swing (columns sweep,
# output, sweep, summing node), fitted by a fifth-order polynomial
proc realmodel::transfer {path swing} {
    lassign [measure::read_columns $path] - output - summing
    set pairs {}
    foreach vo $output vs $summing {
        if {abs($vo) <= $swing} {
            lappend pairs [list $vo $vs]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    if {[llength $pairs] < 12} {
        realmodel::Fail "$path has [llength $pairs] points within +-$swing V"
    }
    if {[lindex $pairs 0 0] > -0.9 * $swing || [lindex $pairs end 0] < 0.9 * $swing} {
        realmodel::Fail "$path does not reach +-$swing V at the output"
    }
    lassign [measure::polyfit [lmap pair $pairs {lindex $pair 0}] \
                              [lmap pair $pairs {lindex $pair 1}] 5] coefficients rms
    set largest [tcl::mathfunc::max {*}[lmap pair $pairs {expr {abs([lindex $pair 1])}}]]
    if {$rms > 0.05 * $largest} {
        realmodel::Fail "the polynomial misses the transfer by [format %.3g $rms] V rms"
    }
    if {[lindex $coefficients 1] >= 0} {
        realmodel::Fail "the summing node does not fall as the output rises"
    }
    set result [dict create fit_rms $rms]
    foreach name {S0 S1 S2 S3 S4 S5} coefficient $coefficients {
        dict set result $name $coefficient
    }
    return $result
}

# Slew rate of the differential output from its 10 % and 60 % crossings
# after the step at start. The first nanoseconds, in which the injected
# charge pushes the output the wrong way through C2, fall before 10 %.
proc realmodel::slew {path start} {
    lassign [measure::read_columns $path] time output
    set before [measure::value_at $time $output [expr {$start - 1e-9}]]
    set after  [lindex $output end]
    set change [expr {$after - $before}]
    if {abs($change) < 0.2} {
        realmodel::Fail "the step moves the output by only [format %.3g $change] V"
    }
    set direction [expr {$change > 0 ? "rise" : "fall"}]
    set times {}
    foreach fraction {0.1 0.6} {
        set level [expr {$before + $fraction * $change}]
        set found {}
        foreach instant [measure::crossings $time $output $level $direction] {
            if {$instant > $start} {
                set found $instant
                break
            }
        }
        if {$found eq ""} {
            realmodel::Fail "the output never crosses [format %.3f $level] V after the step"
        }
        lappend times $found
    }
    lassign $times early late
    return [expr {0.5 * abs($change) / ($late - $early)}]
}

# --------------------------------------------------------------------------
# Icarus runs
# --------------------------------------------------------------------------

# Compiles the model with its testbench and runs it in folder. parameters
# holds model parameters by name, stimulus the testbench's own (FREQUENCY,
# AMPLITUDE, OFFSET, VCM, IREF, CODE, CYCLES). Returns the data file.
proc realmodel::run {root folder name parameters stimulus} {
    variable names
    set options {}
    foreach {key value} [concat $parameters $stimulus] {
        if {$key ni $names && $key ni {FREQUENCY AMPLITUDE OFFSET VCM IREF CODE CYCLES}} {
            realmodel::Fail "no model or testbench parameter $key"
        }
        lappend options -P model_bench.$key=[measure::Number $value $key]
    }
    set binary [file join $folder $name.vvp]
    set data   [file join $folder $name.dat]
    file delete $data
    exec iverilog -g2012 -o $binary {*}$options \
        [file join $root model bonas.sv] [file join $root benches model.sv] 2>@1
    exec vvp -n $binary +out=$data > [file join $folder $name.log] 2>@1
    if {![file isfile $data]} {
        realmodel::Fail "the model run $name wrote no $data"
    }
    return $data
}

# Samples of a model run from cycle first on (columns cycle, instant,
# differential output)
proc realmodel::samples {path first} {
    lassign [measure::read_columns $path] cycles instants outputs
    if {[lindex $cycles end] < $first} {
        realmodel::Fail "$path ends at cycle [lindex $cycles end], before cycle $first"
    }
    set index 0
    foreach cycle $cycles {
        if {$cycle == $first} {
            break
        }
        incr index
    }
    if {$index == [llength $cycles]} {
        realmodel::Fail "$path holds no cycle $first"
    }
    return [list [lrange $instants $index end] [lrange $outputs $index end]]
}

# Gain in dB of a sampled output against the input's differential peak
proc realmodel::gain {instants outputs frequency amplitude} {
    set fit [measure::tone $instants $outputs $frequency]
    return [expr {20.0 * log10([dict get $fit amplitude] / $amplitude)}]
}
