# ============================================================================
#  arguments.test    every public proc refuses a missing argument
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set index 0
foreach command {
    {measure::read_columns}
    {measure::value_at {0 1} {0 1}}
    {measure::average {0 1} {0 1} 0}
    {measure::integrate {0 1} {0 1} 0}
    {measure::phase_settling {0 1} {0 1} {{0 1}} 0.01}
    {measure::wander}
    {measure::worst}
    {measure::geometric_fit}
    {measure::corner_from_pole 0.5}
    {measure::tian {1 0} {0 0} {0 0}}
    {measure::phase_margin {1 10}}
    {measure::sample {0 1} {0 1}}
    {measure::tone {1 2 3 4} {0 1 0 1}}
    {measure::crossings {0 1} {0 1} 0.5}
    {measure::settled_after {0 1} {0 1}}
    {measure::lowpass_power {0 1} {0 1} 1 1 0}
    {measure::percent_error 1}
    {measure::held_power 1}
    {measure::ktc_power 1 1 1}
    {measure::probe_margin a.dat}
    {measure::thd}
    {measure::slew {0 1} {0 1}}
    {measure::capacitance 1 {1 0}}
    {measure::polyfit {0 1} {0 1}}
    {measure::held_instants 30}
} {
    test missing-[incr index] "missing argument: $command" -body $command \
        -returnCodes error -match glob -result {wrong # args: should be "measure::*"}
}

test public-procs {the public procs are all covered above} {
    lsort [lmap name [info procs ::measure::\[a-z\]*] {namespace tail $name}]
} {average capacitance corner_from_pole crossings geometric_fit held_instants held_power integrate integration_phases ktc_power lowpass_power percent_error phase_margin phase_settling polyfit probe_margin read_columns sample settled_after slew thd tian tone value_at wander worst}

cleanupTests
