# ----------------------------------------------------------------------
# network.test  capacitor, settling, loop and noise arithmetic
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set units {c1 20 c2 27 c3 10}

# ----------------------------------------------------------------------
# Switched-capacitor transfer
# ----------------------------------------------------------------------

test network-1.1 {DC gain is C1/C3, 6.02 dB} {
    near [gmid::decibel [gmid::sc_gain $units]] 6.0206 0.001
} 1

test network-1.2 {corner from the step response is 50.15 kHz at 1 MHz} {
    near [gmid::sc_corner 1e6 $units] 50146 5
} 1

test network-1.3 {swapping C2 and C3 moves the corner} {
    near [gmid::sc_corner 1e6 {c1 20 c2 10 c3 27}] 50146 5000
} 0

test network-1.4 {response at 10 kHz is 5.85 dB} {
    near [gmid::decibel [gmid::sc_response 1e6 1e4 $units]] 5.853 0.005
} 1

test network-1.5 {response at DC equals C1/C3} {
    near [gmid::sc_response 1e6 0 $units] 2.0 1e-9
} 1

test network-1.6 {response with C2 and C3 swapped differs} {
    near [gmid::decibel [gmid::sc_response 1e6 1e4 {c1 20 c2 10 c3 27}]] 5.853 0.5
} 0

test network-1.7 {integrator pole is 27/37} {
    near [gmid::sc_pole $units] [expr {27.0 / 37.0}] 1e-12
} 1

# ----------------------------------------------------------------------
# Feedback factors and loads
# ----------------------------------------------------------------------

set spec [gmid::default_spec]

test network-2.1 {integrating beta with 100 fF at the input} {
    # 37 x 64 / (57 x 64 + 100 + 30) fF
    near [gmid::beta_integrate $spec 64e-15 100e-15] [expr {2368.0 / 3778.0}] 1e-12
} 1

test network-2.2 {holding beta excludes C1 and C3} {
    near [gmid::beta_hold $spec 64e-15 100e-15] [expr {1728.0 / 1858.0}] 1e-12
} 1

test network-2.3 {integrating load adds the series feedback network} {
    # 1050 fF + 125 fF of CMFB at high cap (x 63.71 / 55.13) external,
    # (1 - 0.6) x 2368 fF and 20 fF
    near [gmid::load_integrate $spec 64e-15 0.6 20e-15] \
        [expr {1050e-15 + 125e-15 * 63.71 / 55.13 + 947.2e-15 + 20e-15}] 1e-19
} 1

test network-2.4 {holding load uses C2 only, and the CMFB's Cc without Cs} {
    near [gmid::load_hold $spec 64e-15 0.9 0] \
        [expr {1050e-15 + 100e-15 * 63.71 / 55.13 + 0.1 * 1728e-15}] 1e-19
} 1

test network-2.5 {the CMFB capacitors follow the corner's capacitance} {
    set typical [gmid::at_corner $spec tt]
    near [gmid::external_load $typical 2] 1175e-15 1e-19
} 1

# ----------------------------------------------------------------------
# Settling and loop
# ----------------------------------------------------------------------

test network-3.1 {no slewing below X = 1 leaves ln 3000 time constants} {
    list [gmid::slew_ratio 0.01 0.6 20] \
        [near [gmid::settle_count 1.0 3000] [expr {log(3000)}] 1e-12]
} {1.0 1}

test network-3.2 {slewing ratio and settling count with X = 3} {
    # X = 0.5 x 0.6 x 20 / 2; slewing hands over at a third of the step,
    # so count = 2 + ln (3000 / 3)
    list [near [gmid::slew_ratio 0.5 0.6 20] 3.0 1e-12] \
        [near [gmid::settle_count 3.0 3000] [expr {2.0 + log(1000)}] 1e-12]
} {1 1}

test network-3.3 {required UGF in the small-signal case} {
    set local [dict merge $spec {vod_step 0.001 fu_min 0}]
    near [gmid::required_fu $local 0.6 20] \
        [expr {log(3000) / (2.0 * 3.14159265358979 * 360e-9)}] 1.0
} 1

test network-3.4 {required UGF never falls below the floor} {
    set local [dict merge $spec {vod_step 0.001 fu_min 9e6 fu_error 1.05}]
    near [gmid::required_fu $local 0.6 20] 9.45e6 1e-6
} 1

# One pole: C2 = Cs = CL = 1 pF, Cs 0.1 pF, gm 100 uS, so
# CLtot beta = (CL (Cs + C2) + C2 Cs) / C2 = 1.2 pF and fu = 13.263 MHz
set held {c1 1e-12 c2 1e-12 c3 1e-12 summing 1e-13 output1 1e-12 output2 1e-12 bottom 0 ron 1e4}

test network-3.5 {one-pole hold loop: UGF, 90 degrees and tau = 1 / wu} {
    set loop [gmid::loop $held 1 1e-4 1e15 0]
    list [near [dict get $loop fu] 13.2629e6 1e3] [near [dict get $loop pm] 90.0 1e-3] \
        [near [dict get $loop tau] 12e-9 1e-13]
} {1 1 1}

test network-3.6 {phase margin 76.3 degrees with a second pole at 4 wu} {
    set wu [expr {2.0 * 3.14159265358979 * 13.2629e6}]
    set loop [gmid::loop $held 1 1e-4 [expr {4.0 * $wu}] 0]
    # crossover at 0.972 wu
    list [near [dict get $loop pm] 76.3 0.05] [near [dict get $loop fu] [expr {0.972 * 13.2629e6}] 2e4]
} {1 1}

# Integrating loop with C3 left out: C1 = C2 = CL = 1 pF, no summing-node
# capacitance, gm 100 uS. C1 reaches ground through 1.5 switches.
set integrating {c1 1e-12 c2 1e-12 c3 1e-30 summing 0 output1 1e-12 output2 1e-12 bottom 0 ron 1e4}

test network-3.7 {switches take C1 out of the loop at high frequency} {
    # no resistance: gm C2 / (2 pi (CL (C1 + C2) + C1 C2)) = 5.305 MHz; very
    # large resistance: gm / (2 pi CL) = 15.915 MHz
    list [near [dict get [gmid::loop [dict replace $integrating ron 1e-3] 2 1e-4 1e15 0] fu] 5.3052e6 1e3] \
        [near [dict get [gmid::loop [dict replace $integrating ron 1e9] 2 1e-4 1e15 0] fu] 15.9155e6 1e3]
} {1 1}

test network-3.8 {switches slow the closed-loop pole below the UGF} {
    # With tau1 = 1.5 R C1, the closed loop solves
    # s^2 CL C2 tau1 + s (CL (C1 + C2) + C1 C2 + gm C2 tau1) + gm C2 = 0
    set tau1 [expr {1.5e4 * 1e-12}]
    set a [expr {1e-24 * $tau1}]
    set b [expr {3e-24 + 1e-16 * $tau1}]
    set c 1e-16
    set slowest [expr {2.0 * $a / ($b - sqrt($b * $b - 4.0 * $a * $c))}]
    set loop [gmid::loop $integrating 2 1e-4 1e15 0]
    list [near [dict get $loop tau] $slowest 1e-12] \
        [expr {[dict get $loop tau] > 1.0 / (2.0 * 3.14159265358979 * [dict get $loop fu])}]
} {1 1}

# ----------------------------------------------------------------------
# Settling with slewing
# ----------------------------------------------------------------------

test network-5.1 {linear settling alone takes tau ln(e0 / band)} {
    near [gmid::settle_time 0.01 1e-5 1e9 10e-9] [expr {10e-9 * log(1000)}] 1e-15
} 1

test network-5.2 {slewing hands over to linear settling at SR tau} {
    # 0.46 V at 2 V/us, then 20 ns x ln (40 mV / 0.5 mV)
    near [gmid::settle_time 0.5 5e-4 2e6 20e-9] [expr {230e-9 + 20e-9 * log(80)}] 1e-15
} 1

test network-5.3 {a starved OTA slews down to its handover error} {
    # 0.497 V at 2 V/us, then 20 ns x ln (3 mV / 0.5 mV)
    near [gmid::settle_time 0.5 5e-4 2e6 20e-9 3e-3] \
        [expr {248.5e-9 + 20e-9 * log(6)}] 1e-15
} 1

test network-5.7 {an OTA that is not starved hands over at SR tau} {
    near [gmid::handover 0.5 2e6 20e-9 {}] 0.04 1e-15
} 1

test network-5.8 {a whole collapse moves the handover to its residual} {
    # 230 ns of slewing lend 3 uA x 230 ns = 690 fC, more than 100 fC
    near [gmid::handover 0.5 2e6 20e-9 {100e-15 3e-6 3e-3}] 3e-3 1e-15
} 1

test network-5.9 {half a collapse moves the handover half way} {
    # 690 fC lent of 1380 fC: 40 mV less half of 37 mV
    near [gmid::handover 0.5 2e6 20e-9 {1380e-15 3e-6 3e-3}] 21.5e-3 1e-12
} 1

test network-5.4 {the closing switches share charge before the OTA moves} {
    # With no C3, no summing-node capacitance and a very large load, the
    # output holds and the summing node takes -C1 vin / (C1 + C2)
    set network {c1 20 c2 27 c3 0 summing 0 output2 1e12}
    lassign [gmid::charge_share $network -0.8 0.4] summing output
    list [near $summing [expr {-8.0 / 47.0}] 1e-9] [near $output -0.8 1e-9]
} {1 1}

test network-5.5 {after the kick the summing node is beta times the output error} {
    set network {c1 20 c2 27 c3 10 summing 2.34 output2 18.9}
    lassign [gmid::charge_share $network -0.8 0.4] summing output
    set final [expr {(27 * -0.8 + 20 * 0.4) / 37.0}]
    near $summing [expr {37.0 / 59.34 * ($output - $final)}] 1e-12
} 1

test network-5.6 {the full-scale step counts six phases, the first of 0.432 V} {
    set network {c1 1274e-15 c2 1720e-15 c3 637e-15 summing 150e-15 output2 1.2e-12}
    set currents {tail 12e-6 top 8e-6 cascode 2e-6}
    set result [gmid::settling $spec $network 0.62 2.09e-12 27e-9 $currents {}]
    list [llength [dict get $result phases]] \
        [near [lindex [dict get $result phases] 0 0] [expr {0.8 * 20 / 37.0}] 1e-9] \
        [near [dict get $result rate] [expr {4e-6 / 2.09e-12}] 1e-3]
} {6 1 1}

# ----------------------------------------------------------------------
# Gain and noise
# ----------------------------------------------------------------------

test network-4.1 {output conductance of two cascoded branches} {
    set m1 {gm 1e-4 gmb 0 gds 1e-6}
    set m2 {gm 2e-4 gmb 0 gds 3e-6}
    set m3 {gm 1e-4 gmb 0 gds 1e-6}
    set m4 {gm 1e-4 gmb 0 gds 2e-6}
    set m5 {gm 1e-4 gmb 0 gds 2e-6}
    # 1e-6 x 4e-6 / 104e-6 + 2e-6 x 2e-6 / 102e-6
    near [gmid::output_conductance $m1 $m2 $m3 $m4 $m5] \
        [expr {4e-12 / 104e-6 + 4e-12 / 102e-6}] 1e-18
} 1

test network-4.2 {kappa from the fold node conductances} {
    near [gmid::kappa {gds 1e-6} {gds 3e-6} {gm 9e-5 gmb 1e-5}] \
        [expr {1e-4 / 1.04e-4}] 1e-12
} 1

test network-4.3 {lecture noise factor with equal gamma and gm/ID} {
    # gm2 = 2 gm1 and gm5 = gm1 give alpha = 2 gamma (1 + 3)
    near [gmid::noise_factor {gm 1e-4} 0.7 {gm 2e-4} 0.7 {gm 1e-4} 0.7] 5.6 1e-12
} 1

test network-4.4 {each gamma weights its own device} {
    # 2 x 1.2 x (1 + (0.6 x 2e-4 + 2.0 x 1e-4) / (1.2 x 1e-4))
    near [gmid::noise_factor {gm 1e-4} 1.2 {gm 2e-4} 0.6 {gm 1e-4} 2.0] \
        [expr {2.4 * (1.0 + 3.2e-4 / 1.2e-4)}] 1e-12
} 1

test network-4.6 {degeneration divides the output conductance by 1 + (gm + gmb + gds) R} {
    set device [gmid::degenerated {gm 1e-4 gmb 2e-5 gds 1e-6 id 1e-5} 1e4]
    list [near [dict get $device gds] [expr {1e-6 / 2.21}] 1e-15] [dict get $device gm]
} {1 1e-4}

test network-4.7 {degeneration gamma at x = 1 and x = 0} {
    # (gamma + x) / (1 + x)^2 with x = gm R and no body effect
    list [near [gmid::degenerated_gamma 2.0 {gm 1e-4 gmb 0} 1e4] 0.75 1e-12] \
        [near [gmid::degenerated_gamma 2.0 {gm 1e-4 gmb 0} 0] 2.0 1e-12]
} {1 1}

test network-4.8 {a stronger degeneration lowers the gamma} {
    set device {gm 7.3e-5 gmb 1.5e-5}
    expr {[gmid::degenerated_gamma 2.3 $device 2e4] < [gmid::degenerated_gamma 2.3 $device 1e4]}
} 1

test network-4.9 {body effect enters the degeneration loop} {
    # gmb = gm: x = 2, (2 + 2 x 2) / 9
    near [gmid::degenerated_gamma 2.0 {gm 1e-4 gmb 1e-4} 1e4] [expr {6.0 / 9.0}] 1e-12
} 1

test network-4.10 {the swing-end gain takes the mean of the two conductances} {
    # 2 x 100 uS / (10 nS + 30 nS), where the poorer side alone gives 3333
    near [gmid::differential_gain 1e-4 1e-8 3e-8] 5000.0 1e-9
} 1

# alpha 1 at 85 C, 47 fF units, beta2 0.6 into 2 pF, beta1 0.9 into 1.3 pF
set parts [gmid::noise_parts $spec 1.0 0.6 2e-12 0.9 1.3e-12 47e-15]

test network-4.5 {ph2 state noise carries (1 - beta2) squared and the pole memory} {
    # sqrt(kT 0.4^2 / (0.6 x 2 pF) / (1 - (27/37)^2)) = 37.55 uV
    near [expr {[dict get $parts ph2] * 1e6}] 37.55 0.01
} 1

test network-4.6 {ph1 noise is sampled once} {
    # sqrt(kT / (0.9 x 1.3 pF)) = 65.01 uV
    near [expr {[dict get $parts ph1] * 1e6}] 65.01 0.01
} 1

test network-4.7 {kT/C part of the switched network at 47 fF units} {
    # sqrt(4 kT 30 u / ((37 u)^2 (1 - p^2))) = 140.45 uV
    near [expr {[dict get $parts switched] * 1e6}] 140.45 0.01
} 1

test network-4.8 {the flicker allowance adds in power} {
    # thermal sqrt(65.01^2 + 37.55^2 + 140.45^2) = 159.26, total with 50 uV
    list [near [expr {[dict get $parts thermal] * 1e6}] 159.26 0.01] \
        [near [expr {[dict get $parts total] * 1e6}] 166.92 0.01]
} {1 1}

test network-4.9 {ph2 state noise falls as beta2 rises} {
    set high [gmid::noise_parts $spec 1.0 0.8 2e-12 0.9 1.3e-12 47e-15]
    # 0.2^2 / 0.8 against 0.4^2 / 0.6
    near [expr {[dict get $high ph2] / [dict get $parts ph2]}] \
        [expr {sqrt(0.05 / (0.16 / 0.6))}] 1e-9
} 1

remove_scratch
cleanupTests
