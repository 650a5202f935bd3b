# ----------------------------------------------------------------------
# search.test  unit-count search and command-line failures
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set device [gmid::load_table [synthetic_table search.tsv gdsid {0.01 0.01}]]
set tables [dict create lvt $device nmos $device pmos $device switch 1000]
set spec [synthetic_spec {noise_max 1 current_max 1 tail_units {8 32}
    top_units_max 24 input_widths {12 24}}]

# Passing designs of the whole grid, each as {total itail noise design}
proc passing {spec} {
    set found {}
    for {set n 8} {$n <= 32} {incr n 2} {
        for {set p [expr {$n / 2 + 1}]} {$p <= 24} {incr p} {
            foreach width {12 24} {
                set design [dict create tail_units $n top_units $p width $width length 1]
                set result [gmid::evaluate $::tables $spec $design]
                if {[llength [gmid::failures $result]] == 0} {
                    lappend found [list [dict get $result total] [dict get $result itail] \
                        [dict get $result noise total] $design]
                }
            }
        }
    }
    return $found
}

proc chosen {spec} {
    return [dict get [gmid::search $::tables $spec] best design]
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

test search-1.1 {the search returns the least OTA current and then the least tail} {
    set least [lindex [lsort -real -index 0 [lsort -real -index 1 [passing $spec]]] 0]
    list [chosen $spec] [lindex $least 3]
} {{tail_units 22 top_units 14 width 24 length 1} {tail_units 22 top_units 14 width 24 length 1}}

test search-1.2 {a tighter settling budget takes more top units} {
    list [dict get [chosen $spec] top_units] \
        [dict get [chosen [dict merge $spec {settle_time 330e-9}]] top_units]
} {14 15}

test search-1.3 {noise decides between equal currents} {
    # at 400 ns without the UGF floor both input widths pass with 8 tail
    # and 7 top units
    set loose [dict merge $spec {settle_time 400e-9 fu_min 0}]
    set candidates [lsearch -all -inline -glob [passing $loose] {* {tail_units 8 top_units 7 *}}]
    set quietest [lindex [lsort -real -index 2 $candidates] 0 3]
    list [llength $candidates] [expr {[chosen $loose] eq $quietest}]
} {2 1}

test search-1.4 {tables that cover no design point fail the search} -body {
    gmid::search $tables [dict merge $spec {cells {tail {kind nmos w 6 l 8 nf 1 current 2e-6}}}]
} -returnCodes error -match glob -result {no design point could be evaluated}

test search-1.5 {a starved design is taken where its settling allows} {
    set best [dict get [gmid::search $tables $spec] best]
    list [dict get $best starved] [expr {[dict get $best settle] <= 360e-9}]
} {1 1}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# Two tail units, two top units a side and one bottom unit a side, with
# the CMFB's minimum lvt switches after the input pair
set netlist [scratch_file ota.spice [join {
    ".subckt ota inp inn outp outn"
    "xm1a fa inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=3"
    "xm1b fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=3"
    "xmt0 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8"
    "xmt1 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8"
    "xm4a0 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4"
    "xm4a1 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4"
    "xm4b0 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4"
    "xm4b1 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4"
    "xm5a outn vbpc fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2"
    "xm2a0 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=1 l=4"
    "xm2b0 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4"
    "xs1pn cstp ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
    ".ends ota"
} \n]\n]

test search-3.1 {a netlist's unit counts and input pair make the design} {
    gmid::netlist_design [gmid::default_spec] $netlist
} {tail_units 2 top_units 2 width 18 length 0.5}

test search-3.2 {a netlist whose bottom units do not match its currents fails} -body {
    set text [string map {"xm2b0 bb" "xm2b1 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4\nxm2b0 bb"} \
        [gmid::read_text $netlist netlist]]
    gmid::netlist_design [gmid::default_spec] [scratch_file extra.spice $text]
} -returnCodes error -match glob -result {*holds 3 bottom units, the currents need 2}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

set design_dir [file join $project design]

proc size {args} {
    set code [catch {exec [info nameofexecutable] \
        [file join $::design_dir size_ota.tcl] {*}$args} message]
    set status [expr {$code ? [lindex $::errorCode 2] : 0}]
    return [list $status $message]
}

test search-2.1 {sizing without tables exits 2 with a message} {
    lassign [size -luts [file join $scratch none]] status message
    list $status [string match "*nfet_01v8_lvt.ss_85.tsv is missing*" $message]
} {2 1}

test search-2.2 {an unknown corner stops the table build} {
    set code [catch {exec [info nameofexecutable] [file join $design_dir luts.tcl] \
        [file join $scratch tables] ff_0} message]
    list $code [string match "*unknown corner ff_0*" $message] [lindex $::errorCode 2]
} {1 1 1}

set directory [synthetic_directory cli gdsid {0.01 0.01}]

test search-2.3 {sizing prints a result and exits 0 though checks fail} {
    lassign [size -luts $directory -netlist $netlist] status message
    list $status [regexp {Units: N = \d+ tail, P = \d+ top per side} $message] \
        [string match "*failing checks: *" $message]
} {0 1 1}

test search-2.4 {a failing check exits 1 under -strict 1} {
    lindex [size -luts $directory -strict 1 -netlist $netlist] 0
} 1

test search-2.5 {a garbled table exits 2} {
    set garbled [file join $scratch garbled]
    file copy $directory $garbled
    set channel [open [file join $garbled pfet_01v8.ss_85.tsv] a]
    puts $channel "1\t0\t0\tx"
    close $channel
    lassign [size -luts $garbled] status message
    list $status [string match "*pfet_01v8.ss_85.tsv line *" $message]
} {2 1}

test search-2.6 {an unknown option or a garbled -strict or -bias exits 2} {
    list [lindex [size -tables $directory] 0] [lindex [size -strict maybe] 0] \
        [lindex [size -luts] 0] [lindex [size -bias ideal] 0]
} {2 2 2 2}

test search-2.7 {a netlist is evaluated at every corner of the figure table} {
    lassign [size -luts $directory -netlist $netlist] status message
    list $status [string match "*Design of ota.spice at every corner: N = 2, P = 2,*" $message] \
        [regexp -line {^  figure +tt +ss_cold +tt_hot +ss_hot$} $message]
} {0 1 1}

remove_scratch
cleanupTests
