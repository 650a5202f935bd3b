# ==========================================================================
# held.tcl               held-phase DC closure and operating-point check
# ==========================================================================
# ngspice's junction gmin outweighs any high-value tie, so a held phase gets
# closed DC loops instead: noiseless 1 Gohm resistors across each C2, from
# each output to cmfb through a common-mode source, and from the C1 bottom
# plates to vcm. Their poles lie near 100 Hz.
#
# With a clocked run beside it, the common-mode source is that run's own
# out_cm - cmfb at the end of the held phase (the parameter cmclose, set by
# hold). Clock lines couple into the CMFB nodes, so the clocked circuit sits
# a few mV off the CMFB's ideal relation, and the held point must follow it.
# A bench with no clocked run (precharge) keeps that ideal relation,
# out_cm - cmfb = vcm - vbcm.

namespace eval held {}

proc held::closure {{source clocked}} {
    switch -- $source {
        clocked {
            set common {
                {vcmp cmxp cmfb dc {cmclose}}
                {vcmn cmxn cmfb dc {cmclose}}
            }
        }
        precharge {
            set common {
                {ecmp cmxp cmfb vcm vbcm 1}
                {ecmn cmxn cmfb vcm vbcm 1}
            }
        }
        default {
            error "held: closure source must be clocked or precharge, got \"$source\""
        }
    }
    return [concat {
        {rdcp sump outp 1g noisy=0}
        {rdcn sumn outn 1g noisy=0}
        {rcmp outp cmxp 1g noisy=0}
        {rcmn outn cmxn 1g noisy=0}
    } $common {
        {rx1p x1p vcm 1g noisy=0}
        {rx1n x1n vcm 1g noisy=0}
    }]
}

# Deck parameter of the clocked closure, set again before each held phase
proc held::parameters {} {
    return ".param cmclose=0\n"
}

# Control lines for the clocked reference: the output and out_cm - cmfb at
# the end of ph1 and of ph2, 25 cycles in
proc held::clocked {} {
    return {
tran 5n 25u 0 20n
let output_cm = (v(outp) + v(outn)) / 2
let output_dm = v(outp) - v(outn)
let output_cmfb = output_cm - v(xdut.cmfb)
meas tran clocked_cm1 find output_cm at=24.47u
meas tran clocked_dm1 find output_dm at=24.47u
meas tran clocked_off1 find output_cmfb at=24.47u
meas tran clocked_cm0 find output_cm at=24.97u
meas tran clocked_dm0 find output_dm at=24.97u
meas tran clocked_off0 find output_cmfb at=24.97u
set clocked_cm1 = "$&clocked_cm1"
set clocked_dm1 = "$&clocked_dm1"
set clocked_off1 = "$&clocked_off1"
set clocked_cm0 = "$&clocked_cm0"
set clocked_dm0 = "$&clocked_dm0"
set clocked_off0 = "$&clocked_off0"
}
}

# Control lines that hold the clock at level (0 holds ph2, 1 holds ph1) and
# print how far the held operating point lies from the clocked output
proc held::hold {level} {
    set phase [expr {$level ? "ph1" : "ph2"}]
    return [string map [list @LEVEL@ $level @PHASE@ $phase] {
alterparam clkon = 0
alterparam clklevel = @LEVEL@
alterparam cmclose = $clocked_off@LEVEL@
rusage totiter equations
reset
op
let held_cm = (v(outp) + v(outn)) / 2
let held_dm = v(outp) - v(outn)
let op_cm_error_mv_@PHASE@ = (held_cm - $clocked_cm@LEVEL@) * 1000
let op_dm_error_mv_@PHASE@ = (held_dm - $clocked_dm@LEVEL@) * 1000
print op_cm_error_mv_@PHASE@ op_dm_error_mv_@PHASE@
}]
}

# Prints the operating-point errors of each held phase and ends the bench
# unless it reproduces the clocked output within 5 mV common mode and 1 mV
# differential
proc held::check {name log phases} {
    foreach phase $phases {
        foreach {figure limit} {op_cm_error_mv 5.0 op_dm_error_mv 1.0} {
            if {![regexp "${figure}_$phase = (\\S+)" $log - value]} {
                puts stderr "$name: no ${figure}_$phase in the log"
                exit 1
            }
            puts [format "%s_%s = %.3f" $figure $phase $value]
            if {abs($value) > $limit} {
                puts stderr "$name: the $phase operating point is not the clocked one"
                exit 1
            }
        }
    }
}

# The Tian probe elements that probe_runs drives: each OTA drain reaches its
# output through a zero voltage source, with a current source into the drain
proc held::probes {} {
    return {
        {vprp drvp outp dc 0 ac {vacp}}
        {vprn drvn outn dc 0 ac {vacn}}
        {iprp 0 drvp dc 0 ac {iacp}}
        {iprn 0 drvn dc 0 ac {iacn}}
    }
}

# Control lines for the four Tian probe runs: differential and common mode,
# each with voltage and then current injection, written to
# STEMMODE_voltage.dat and STEMMODE_current.dat. The probe sources vprp,
# vprn, iprp and iprn take their AC values from vacp, vacn, iacp and iacn.
# Prefix is the path of the instance that holds them ("xdut." or "").
proc held::probe_runs {prefix {modes {dm cm}} {stem ""}} {
    set sources [expr {$prefix eq "" ? "" : "v.$prefix"}]
    set lines ""
    foreach {mode sign combine} {dm -1 - cm 1 +} {
        if {$mode ni $modes} {
            continue
        }
        foreach {source other file} {v i voltage i v current} {
            append lines "alterparam ${other}acp = 0\nalterparam ${other}acn = 0\n"
            append lines "alterparam ${source}acp = 1\nalterparam ${source}acn = $sign\n"
            append lines "rusage totiter equations\nreset\n"
            append lines "ac dec 40 1k 1g\n"
            append lines "let probe_v = (v(${prefix}drvp) $combine v(${prefix}drvn)) / 2\n"
            append lines "let probe_i = (i(${sources}vprp) $combine i(${sources}vprn)) / 2\n"
            append lines "wrdata $stem${mode}_$file.dat probe_v probe_i\n"
        }
    }
    return $lines
}

# Prints the margin and unity-gain frequency of both loops from the files
# that probe_runs wrote
proc held::report_margins {} {
    foreach mode {dm cm} {
        set result [measure::probe_margin ${mode}_voltage.dat ${mode}_current.dat]
        puts [format "pm_%s_deg = %.2f" $mode [dict get $result pm_deg]]
        puts [format "ugf_%s_mhz = %.3f" $mode [expr {[dict get $result ugf_hz] / 1e6}]]
    }
}
