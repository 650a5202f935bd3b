# ============================================================================
#  records.test    post scripts of the response and THD records
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set pi   3.14159265358979323846

# A run folder holding one waveform, time and differential output every
# 10 ns to the end time, from a sum of {amplitude frequency phase_deg} sines
# and an optional decay {amplitude tau} from 30 us
proc run {file end tones {decay {0 1}}} {
    set folder [file join [temporaryDirectory] run[incr ::serial]]
    file mkdir $folder
    lappend ::folders $folder
    lassign $decay size tau
    set channel [open [file join $folder $file] w]
    set count [expr {round($end / 10e-9)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time  [expr {$index * 10e-9}]
        set value [expr {$time > 30e-6 ? $size * exp(-($time - 30e-6) / $tau) : 0.0}]
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $frequency * $time
                                                        + $phase * $::pi / 180.0)}]
        }
        puts $channel [format "%.10e %.12e" $time $value]
    }
    close $channel
    return $folder
}
set serial  0
set folders {}

# Runs a post script on the folder with the given environment, and returns
# its figures as a dict
proc post {script folder {environment {}}} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $folder
    array set ::env $environment
    set failed [catch {exec tclsh [file join $::root benches $script] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$failed} {
        return -code error [regsub {\s*child process exited abnormally$} $output {}]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc response {folder frequency} {
    set figures [post response.tcl $folder [list SIGNOFF_FIN $frequency]]
    dict values $figures
}

# --------------------------------------------------------------------------
# Response
# --------------------------------------------------------------------------
test response-lag {twice the input, 30 degrees behind} {
    response [run response.dat 130e-6 {{0.8 10e3 -30}}] 10000
} {10000 6.0206 -30.000}

test response-lead {half the input, 30 degrees ahead} {
    response [run response.dat 130e-6 {{0.2 10e3 30}}] 10000
} {10000 -6.0206 30.000}

# Linear interpolation on the 10 ns grid costs about 0.001 dB at 400 kHz.
test response-wrap {a lag past 180 degrees is given as a lead} {
    lassign [response [run response.dat 130e-6 {{0.3 400e3 -200}}] 400000] frequency gain phase
    list $frequency [format %.2f $gain] $phase
} {400000 -2.50 160.000}

test response-one-period {a 5 kHz record of one period, 200 samples} {
    response [run response.dat 230e-6 {{0.6 5e3 -90}}] 5000
} {5000 3.5218 -90.000}

test response-no-fin {a run without the frequency fails} -body {
    post response.tcl [run response.dat 130e-6 {{0.8 10e3 0}}]
} -returnCodes error -match glob -result {response: SIGNOFF_FIN is not set*}

test response-suffix {a frequency with a suffix fails} -body {
    response [run response.dat 130e-6 {{0.8 10e3 0}}] 10k
} -returnCodes error -match glob -result {response: fin must be a frequency in Hz*"10k"}

test response-part-period {a run that stops within a period fails} -body {
    response [run response.dat 135e-6 {{0.8 10e3 0}}] 10000
} -returnCodes error -result {response: the run does not end on a whole period of 10000.0 Hz after 30 cycles}

test response-short {a record of fewer than 100 samples fails} -body {
    response [run response.dat 80e-6 {{0.8 20e3 0}}] 20000
} -returnCodes error -result {response: the record holds 50 samples, fewer than 100}

test response-no-data {a run without its waveform fails} -body {
    response [run thd.dat 130e-6 {{0.8 10e3 0}}] 10000
} -returnCodes error -match glob -result {measure: no such file: */response.dat*}

# --------------------------------------------------------------------------
# THD
# --------------------------------------------------------------------------
test thd-known {a third harmonic 60 dB down} {
    set figures [post thd.tcl [run thd.dat 430e-6 {{0.78 10e3 0} {0.78e-3 30e3 40}}]]
    dict get $figures thd_dbc
} -60.00

test thd-double {twice the harmonic reads 6 dB higher} {
    set figures [post thd.tcl [run thd.dat 430e-6 {{0.78 10e3 0} {1.56e-3 30e3 40}}]]
    dict get $figures thd_dbc
} -53.98

test thd-sum {second and fifth harmonics add in power} {
    set figures [post thd.tcl [run thd.dat 430e-6 {{0.8 10e3 0} {0.8e-3 20e3 0} {0.8e-3 50e3 90}}]]
    list [dict get $figures thd_dbc] [dict get $figures gain_db] [dict get $figures record_periods]
} {-56.99 6.0206 4}

test thd-repeat {a decay from start-up shows as the largest change a period later} {
    set figures [post thd.tcl [run thd.dat 430e-6 {{0.78 10e3 0} {0.78e-3 30e3 0}} {1e-4 100e-6}]]
    dict get $figures repeat_uv
} 62.90

test thd-settled {a settled record repeats} {
    set figures [post thd.tcl [run thd.dat 530e-6 {{0.78 10e3 0} {0.78e-3 30e3 0}}]]
    list [dict get $figures repeat_uv] [dict get $figures record_periods]
} {0.00 5}

test thd-short {a record of fewer than 4 periods fails} -body {
    post thd.tcl [run thd.dat 330e-6 {{0.78 10e3 0}}]
} -returnCodes error -result {thd: the record holds 3 periods, fewer than 4}

test thd-part-period {a run that stops within a period fails} -body {
    post thd.tcl [run thd.dat 450e-6 {{0.78 10e3 0}}]
} -returnCodes error -result {thd: the run does not end on a whole 10 kHz period after 30 cycles}

test thd-garbled {a garbled waveform fails} -body {
    set folder [run thd.dat 430e-6 {{0.78 10e3 0}}]
    set channel [open [file join $folder thd.dat] a]
    puts $channel "4.3001e-04 nan"
    close $channel
    post thd.tcl $folder
} -returnCodes error -match glob -result {measure: * not a number: "nan"*}

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
