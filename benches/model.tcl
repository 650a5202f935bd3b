#!/usr/bin/env tclsh
# ==========================================================================
# model.tcl              real-number model against the transistor filter
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] rewire.tcl]
source [file join [file dirname [info script]] held.tcl]
source [file join [file dirname [info script]] realmodel.tcl]

set root      [pwd]
set directory $env(SIGNOFF_DIR)

# --------------------------------------------------------------------------
# Block runs
# --------------------------------------------------------------------------
# The filter is trimmed, then held in ph2 with its DC loops closed. A
# resistor pair from a swept source to the summing nodes sets the output
# for the DC transfer. Tian probes between the OTA drains and the outputs
# give each phase's loop. With the drains grounded through 1 F, a unit AC
# current into the summing nodes gives their capacitance. A step through
# 1 pF on each summing node makes the OTA slew. Separate array instances,
# driven alone, give C1, C2 and C3. Only differential quantities are taken,
# so the held operating point is not checked against a clocked run as the
# loop and noise benches check it, and the common-mode closure keeps the
# CMFB's precharge relation, since no clocked run gives its own.
set probes [held::probes]
set stimuli {
    {vxp xdp vcm dc 0}
    {exn xdn vcm xdp vcm -1}
    {rxp xdp sump 1g noisy=0}
    {rxn xdn sumn 1g noisy=0}
    {cgp drvp vss {cground}}
    {cgn drvn vss {cground}}
    {iinp vss sump dc 0 ac {icap}}
    {iinn sumn vss dc 0 ac {icap}}
    {vstp stp vcm pulse(0 {slewstep/2} 1u 2n 2n 10u 20u)}
    {estn stn vcm stp vcm -1}
    {cinp stp sump {cinject}}
    {cinn stn sumn {cinject}}
}
set circuit [rewire::bonas $root {outp drvp outn drvn} [concat $probes [held::closure precharge] $stimuli]]

set deck [rewire::deck "model parameters from block runs" $circuit $root]
append deck {
.param cground=1e-18 icap=0 cinject=1e-18 slewstep=0
xarrays c1t 0 c2t 0 c3t 0 0 carray
vc1 c1t 0 dc 0 ac 1
vc2 c2t 0 dc 0 ac 1
vc3 c3t 0 dc 0 ac 1
}
append deck ".include $root/benches/trim.ctl\n"
append deck {.control
alterparam clkon = 0
alterparam clklevel = 0
rusage totiter equations
reset
* At these tolerances Newton misses from one held point to the next, and
* the point is solved again from the start; noopiter sends it straight to
* gmin stepping, which lands on the same point in a tenth of the work.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 noopiter
dc v.xdut.vxp -0.45 0.45 0.0125
let vod = v(outp) - v(outn)
let vsd = v(xdut.sump) - v(xdut.sumn)
wrdata transfer.dat vod vsd
}
append deck [held::probe_runs xdut. dm ph2_]
append deck {alterparam cground = 1
alterparam icap = 1
rusage totiter equations
reset
ac lin 1 100k 100k
wrdata arrays.dat v(xdut.sump) v(xdut.sumn) i(vc1) i(vc2) i(vc3)
alterparam cground = 1e-18
alterparam icap = 0
alterparam cinject = 1e-12
alterparam slewstep = 1.6
rusage totiter equations
reset
tran 0.5n 2u 0 1n
let vod = v(outp) - v(outn)
wrdata slew.dat vod
alterparam cinject = 1e-18
alterparam slewstep = 0
alterparam clklevel = 1
rusage totiter equations
reset
}
append deck [held::probe_runs xdut. dm ph1_]
append deck ".endc\n[rewire::finish $root]"

# --------------------------------------------------------------------------
# Transistor filter at 10 kHz, as the function bench runs it
# --------------------------------------------------------------------------
set filter "* transistor filter at 10 kHz\n"
append filter ".include $env(SIGNOFF_HEADER)\n"
append filter ".include $env(SIGNOFF_NETLIST)\n"
append filter ".include $root/cells/bonas.spice\n"
append filter ".include $root/benches/fixture.inc\n"
append filter "vsp srcp vcmsrc sin(0 {0.2*live} 10k)\n"
append filter "vsn srcn vcmsrc sin(0 {-0.2*live} 10k)\n"
append filter ".control\nset projroot = \"$root\"\n.endc\n"
append filter ".include $root/benches/trim.ctl\n"
append filter {.control
tran 5n 130u 0 20n
let vod = v(outp) - v(outn)
wrdata filter.dat vod
.endc
}
append filter [rewire::finish $root]

cd $directory
set log [rewire::run blocks $deck]
if {![regexp -line {^trim code (\d+) from} $log - code]} {
    puts stderr "model: no trim code in blocks.log"
    exit 1
}
rewire::run filter $filter

# --------------------------------------------------------------------------
# Model parameters
# --------------------------------------------------------------------------
set parameters [realmodel::arrays arrays.dat]
set transfer   [realmodel::transfer transfer.dat 0.85]
foreach name {S0 S1 S2 S3 S4 S5} {
    dict set parameters $name [dict get $transfer $name]
}
foreach phase {1 2} {
    set loop [measure::probe_margin ph${phase}_dm_voltage.dat ph${phase}_dm_current.dat]
    set ugf($phase) [dict get $loop ugf_hz]
    dict set parameters TAU$phase [expr {1.0 / (2.0 * $measure::pi * $ugf($phase))}]
}
dict set parameters SLEW     [realmodel::slew slew.dat 1e-6]
dict set parameters IREF_REF 2e-6
dict set parameters CODE_REF $code

set channel [open model.params w]
dict for {name value} $parameters {
    puts $channel [format "%-9s %.9g" $name $value]
}
close $channel

foreach name {C1 C2 C3 CP} {
    puts [format "%s_ff = %.2f" [string tolower $name] [expr {[dict get $parameters $name] * 1e15}]]
}
puts [format "ota_gain_db = %.2f" [expr {-20.0 * log10(-[dict get $parameters S1])}]]
puts [format "ota_offset_mv = %.3f" [expr {[dict get $parameters S0] * 1e3}]]
puts [format "transfer_fit_uv = %.2f" [expr {[dict get $transfer fit_rms] * 1e6}]]
puts [format "ugf_ph1_mhz = %.3f" [expr {$ugf(1) / 1e6}]]
puts [format "ugf_ph2_mhz = %.3f" [expr {$ugf(2) / 1e6}]]
puts [format "slew_v_per_us = %.3f" [expr {[dict get $parameters SLEW] / 1e6}]]
puts "trim_code = $code"

# --------------------------------------------------------------------------
# Model runs
# --------------------------------------------------------------------------
# Samples are taken from cycle 30 on, as in the function bench. The 10 kHz
# record holds 20 whole periods, so every harmonic sits on its own bin.
set stimulus [list CODE $code IREF 2e-6 VCM [expr {$env(SIGNOFF_VDD) / 2.0}] AMPLITUDE 0.4]
set data [realmodel::run $root . sine $parameters [concat $stimulus FREQUENCY 10e3 CYCLES 2030]]
lassign [realmodel::samples $data 30] instants outputs
set model_gain [realmodel::gain [lrange $instants 0 99] [lrange $outputs 0 99] 10e3 0.4]
set thd [measure::thd $outputs 20]

foreach frequency {2000 5000 10000 20000 50000 100000 200000 400000} {
    set cycles [expr {30 + max(100, int(round(1e6 / $frequency)))}]
    set path [realmodel::run $root . tone$frequency $parameters \
        [concat $stimulus FREQUENCY $frequency CYCLES $cycles]]
    lassign [realmodel::samples $path 30] times values
    puts [format "model_gain_%dhz_db = %.4f" $frequency \
        [realmodel::gain $times $values $frequency 0.4]]
}

# --------------------------------------------------------------------------
# Transistors
# --------------------------------------------------------------------------
lassign [measure::read_columns filter.dat] time vod
set instants [measure::held_instants 30 129]
set transistor_gain [realmodel::gain $instants [measure::sample $time $vod $instants] 10e3 0.4]

puts [format "transistor_gain10k_db = %.4f" $transistor_gain]
puts [format "gain10k_db = %.4f" $model_gain]
puts [format "gain_error_db = %.4f" [expr {abs($model_gain - $transistor_gain)}]]
puts [format "thd_dbc = %.2f" $thd]
