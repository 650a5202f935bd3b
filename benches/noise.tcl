#!/usr/bin/env tclsh
# ==========================================================================
# noise.tcl              sampled output noise estimate, 0 to 500 kHz
# ==========================================================================
# ngspice has no periodic noise analysis, so this is an estimate built from
# two held-phase .noise runs and the kT/C noise of the capacitors.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] rewire.tcl]
source [file join [file dirname [info script]] held.tcl]
source [file join [file dirname [info script]] amplifier.tcl]

set root      [pwd]
set directory $env(SIGNOFF_DIR)

# --------------------------------------------------------------------------
# Netlist facts
# --------------------------------------------------------------------------
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# OTA amplifier devices (not its CMFB switches), from the netlist that is
# simulated, which may be the extracted OTA
if {[catch {amplifier::devices $env(SIGNOFF_NETLIST) [file join $root cells ota.spice]} devices]} {
    puts stderr "noise: $devices"
    exit 1
}
set vectors [amplifier::vectors $devices xdut.xota]
set resistors [llength [lsearch -all -index 0 $vectors resistor]]

# unit counts of the arrays, from the netlist that is simulated
set counts {c1 0 c2 0 c3 0}
foreach line [split [read_text $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp {^x(c[123])_\d+\s} $line - array]} {
        dict incr counts $array
    }
}
dict for {array count} $counts {
    if {!$count} {
        puts stderr "noise: no $array units in the netlist"
        exit 1
    }
}

# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------
# The differential voltage across C2 is formed by two noiseless controlled
# sources, because its charge is the state that carries ph2 noise into the
# later samples.
set state {
    {ec2a c2a 0 sump outp 1}
    {ec2d c2d c2a sumn outn -1}
}
set circuit [rewire::bonas $root {} [concat [held::closure] $state]]

# Sum of the OTA devices' densities squared: total, flicker part and the
# resistors' share
proc summed {} {
    global vectors
    set lines "setplot previous\nlet flicker = 0 * frequency\nlet total = 0 * frequency\n"
    append lines "let resistive = 0 * frequency\n"
    foreach vector $vectors {
        lassign $vector kind total flicker
        append lines "let total = total + $total^2\n"
        append lines "let flicker = flicker + $flicker^2\n"
        if {$kind eq "resistor"} {
            append lines "let resistive = resistive + $total^2\n"
        }
    }
    return $lines
}

set deck [rewire::deck "held-phase noise" $circuit $root]
append deck [held::parameters]
append deck ".include $root/benches/trim.ctl\n"
append deck ".control\nprint @c.xdut.xcp.xc1_00.c1\[capacitance\]\n[held::clocked]"
append deck [held::hold 0]
append deck "noise v(xdut.c2d) vsp dec 20 1 2g 1\n[summed]wrdata noise_ph2.dat total flicker resistive\n"
append deck [held::hold 1]
append deck "noise v(outp,outn) vsp dec 20 1 2g 1\n[summed]wrdata noise_ph1.dat total flicker resistive\n"
append deck ".endc\n[rewire::finish $root]"

cd $directory
set channel [open amplifier.txt w]
puts $channel [amplifier::table $devices]
close $channel
set log [rewire::run noise $deck]
held::check noise $log {ph2 ph1}
if {![regexp {capacitance\] = (\S+)} $log - unit]} {
    puts stderr "noise: no unit capacitance in the log"
    exit 1
}

# --------------------------------------------------------------------------
# Combination
# --------------------------------------------------------------------------
set kT [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]
set c1 [expr {[dict get $counts c1] * $unit}]
set c2 [expr {[dict get $counts c2] * $unit}]
set c3 [expr {[dict get $counts c3] * $unit}]
set pole   [expr {$c2 / ($c2 + $c3)}]
set corner [measure::corner_from_pole $pole 1e6]

# Wideband thermal noise is sampled whole. The ph1 part adds once at the
# converter's sample. The ph2 part is frozen on C2 and decays by the pole
# in each later cycle, so its power grows by 1 / (1 - p^2).
lassign [measure::read_columns noise_ph2.dat] frequency total2 - flicker2 - resistive2
lassign [measure::read_columns noise_ph1.dat] frequency1 total1 - flicker1 - resistive1

# The summed resistors must add noise in both phases, so that a kit poly
# resistor left noiseless by ngspice fails the bench instead of lowering it.
if {$resistors} {
    foreach phase {2 1} {
        foreach value [set resistive$phase] {
            if {!($value > 0)} {
                puts stderr "noise: the OTA's resistors make no noise in the ph$phase run"
                exit 1
            }
        }
    }
}
set high [lindex $frequency end]
set thermal2 [lmap t $total2 f $flicker2 {expr {$t - $f}}]
set thermal1 [lmap t $total1 f $flicker1 {expr {$t - $f}}]
set phase2 [measure::held_power [measure::integrate $frequency $thermal2 1 $high] $pole]
set phase1 [measure::integrate $frequency1 $thermal1 1 $high]

# Flicker noise acts as a slow input offset, which reaches the output with
# the in-band noise gain 1 + C1/C3 under the filter's own pole. The ph1
# output density stands for the OTA input density, taking beta1 as 1.
set flicker [measure::lowpass_power $frequency1 $flicker1 [expr {1.0 + $c1 / $c3}] $corner 1 500e3]

set switched [measure::ktc_power $kT $c1 $c2 $c3]

set sum [expr {$phase1 + $phase2 + $flicker + $switched}]
foreach {name value} [list vn_ota_ph1_uv $phase1 vn_ota_ph2_uv $phase2 \
        vn_flicker_uv $flicker vn_ktc_uv $switched vn_uv $sum] {
    puts [format "%s = %.2f" $name [expr {sqrt($value) * 1e6}]]
}
