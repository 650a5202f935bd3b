# ============================================================================
#  amplifier.test    OTA amplifier devices selected by their nets
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches amplifier.tcl]

# The extracted-style cases were cut from an earlier design of the OTA,
# whose schematic is kept beside them. The product's own schematic is
# checked on its own below.
set cases     [file join $root tests cases extracted]
set schematic [file join $cases schematic.spice]
set product   [file join $root cells ota.spice]

proc readCase {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The split case with some lines replaced, as a scratch file
proc variant {map} {
    set text [readCase split.spice]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant: nothing replaced"
    }
    return [makeFile $changed variant[incr ::serial].spice]
}
set serial 0

# group, terminals, L and W of each merged device
proc sizes {devices} {
    lmap entry $devices {
        format "%s %s %.4g %.4g" [dict get $entry group] [join [dict get $entry terminals]] \
            [dict get $entry length] [dict get $entry width]
    }
}

proc members {devices} {
    set names {}
    foreach entry $devices {
        foreach member [dict get $entry members] {
            lappend names [lindex $member 0]
        }
    }
    lsort -dictionary $names
}

set groups {
    {bottom cmfb ba da vss 4 12}
    {bottom cmfb bb db vss 4 12}
    {degeneration da vss 9 0.35}
    {degeneration db vss 9 0.35}
    {ncascode vbnc ba outn vss 0.5 4}
    {ncascode vbnc bb outp vss 0.5 4}
    {pair inn fb tailn vss 0.5 36}
    {pair inp fa tailn vss 0.5 36}
    {pcascode vbpc fa outn vdd 0.5 10}
    {pcascode vbpc fb outp vdd 0.5 10}
    {tail vbn tail tailn vss 8 36}
    {top vbp fa vdd vdd 4 60}
    {top vbp fb vdd vdd 4 60}
}
set groups [lrange $groups 0 end]

# ----------------------------------------------------------------------------
#  Schematic
# ----------------------------------------------------------------------------

test schematic-groups {the schematic merges into its thirteen amplifier devices} {
    sizes [amplifier::devices $schematic $schematic]
} $groups

test product-groups {the product's schematic merges into the same thirteen groups} {
    set devices [amplifier::devices $product $product]
    list [llength $devices] [lsort -unique [lmap entry $devices {dict get $entry group}]]
} {13 {bottom degeneration ncascode pair pcascode tail top}}

test schematic-members {every amplifier instance is summed, no switch is} {
    set names [members [amplifier::devices $schematic $schematic]]
    list [llength $names] [lsearch -all -inline $names xs*]
} {38 {}}

test schematic-vectors {transistor and resistor noise vectors as ngspice names them} {
    set vectors [amplifier::vectors [amplifier::devices $schematic $schematic] xdut.xota]
    list [llength $vectors] \
        [lsearch -inline -index 1 $vectors onoise.m.xdut.xota.xm1a.*] \
        [lsearch -all -inline -index 1 $vectors onoise_r.xdut.xota.xrdb.*]
} [list 40 \
    {transistor onoise.m.xdut.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt.1overf} \
    {{resistor onoise_r.xdut.xota.xrdb.x0.rbody onoise_r.xdut.xota.xrdb.x0.rbody_1overf} {resistor onoise_r.xdut.xota.xrdb.x0.rhead onoise_r.xdut.xota.xrdb.x0.rhead_1overf}}]

# ----------------------------------------------------------------------------
#  Extracted style
# ----------------------------------------------------------------------------

test split-groups {split devices, m, nf, series strips and dummies give the schematic's groups} {
    sizes [amplifier::devices [file join $cases split.spice] $schematic]
} $groups

test split-members {dummies and switches stay out, both strips of a series resistor are in} {
    set devices [amplifier::devices [file join $cases split.spice] $schematic]
    set names [members $devices]
    set text [readCase split.spice]
    set dummies [regexp -all -inline -line {^X\d+(?= vs[sd] vs[sd] vs[sd] )|^X\d+(?= vdd vdd vdd vdd)} $text]
    set switches [regexp -all -inline -line {^X\d+(?= \S+ ph[12]b? )} $text]
    list [llength $names] [llength $dummies] [llength $switches] \
        [llength [lmap name [concat $dummies $switches] {expr {[string tolower $name] in $names ? $name : [continue]}}]] \
        [llength [amplifier::vectors $devices xdut.xota]]
} {59 9 16 0 62}

test missing-device {a cascode missing from the netlist fails} -body {
    amplifier::devices [file join $cases missing.spice] $schematic
} -returnCodes error -match glob -result {*missing ncascode sky130_fd_pr__nfet_01v8 (gate vbnc, channel ba outn, body vss, L 0.5, W 4)*}

test narrow-finger {an input finger 1 um short, 2.8 % of the side, fails} -body {
    amplifier::devices [variant {"X0 fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 "
                                 "X0 fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=2 "}] $schematic
} -returnCodes error -match glob -result {*pair * (gate inn, channel fb tailn, body vss, L 0.5, W 35) where the schematic has L 0.5, W 36*}

test within-tolerance {an input finger 0.3 um short, 0.8 % of the side, passes} -body {
    lindex [sizes [amplifier::devices [variant {"X0 fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 "
                                                "X0 fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=2.7 "}] $schematic]] 6
} -result {pair inn fb tailn vss 0.5 35.7}

test longer-channel {a bottom unit 2 % longer stands apart and fails} -body {
    amplifier::devices [variant {"X9 da cmfb ba vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4"
                                 "X9 da cmfb ba vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4.08"}] $schematic
} -returnCodes error -match glob -result {*bottom * W 10) where the schematic has L 4, W 12*extra bottom * L 4.08, W 2)*}

test extra-device {an extra top source in parallel fails} -body {
    amplifier::devices [variant {".ends ota" "X99 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4\n.ends ota"}] $schematic
} -returnCodes error -match glob -result {*top * (gate vbp, channel fa vdd, body vdd, L 4, W 70) where the schematic has L 4, W 60*}

test crossed-gate {an input finger on the other side's gate fails} -body {
    amplifier::devices [variant {"X6 fb inn tailn" "X6 fb inp tailn"}] $schematic
} -returnCodes error -match glob -result {*extra pair * (gate inp, channel fb tailn, body vss, L 0.5, W 3)*}

test short-strip {a series strip 0.5 um short fails} -body {
    amplifier::devices [variant {"net_12_5_n3_2 vss vss sky130_fd_pr__res_high_po_0p35 l=4.5"
                                 "net_12_5_n3_2 vss vss sky130_fd_pr__res_high_po_0p35 l=4"}] $schematic
} -returnCodes error -match glob -result {*degeneration sky130_fd_pr__res_high_po (ends db vss, L 8.5, W 0.35) where the schematic has L 9, W 0.35*}

test plain-resistor {a strip written as the plain poly model of the same width matches} -body {
    set devices [amplifier::devices [variant {"X38 da vss vss sky130_fd_pr__res_high_po_0p35 l=9"
                                              "X38 da vss vss sky130_fd_pr__res_high_po w=0.35 l=9"}] $schematic]
    lsearch -all -inline -index 1 [amplifier::vectors $devices xdut.xota] onoise_r.xdut.xota.x38.*
} -result {{resistor onoise_r.xdut.xota.x38.rbody onoise_r.xdut.xota.x38.rbody_1overf} {resistor onoise_r.xdut.xota.x38.rhead onoise_r.xdut.xota.x38.rhead_1overf}}

test wider-resistor {a strip of another width fails} -body {
    amplifier::devices [variant {"X38 da vss vss sky130_fd_pr__res_high_po_0p35 l=9"
                                 "X38 da vss vss sky130_fd_pr__res_high_po_0p69 l=9"}] $schematic
} -returnCodes error -match glob -result {*degeneration sky130_fd_pr__res_high_po (ends da vss, L 9, W 0.69) where the schematic has L 9, W 0.35*}

test stray-net {a device on a net that no group knows fails} -body {
    amplifier::devices [variant {"X14 csbp ph1 vbcm" "X14 csbp net_3_1 vbcm"}] $schematic
} -returnCodes error -match glob -result {*x14 (sky130_fd_pr__nfet_01v8_lvt on csbp net_3_1 vbcm vss) fits no group}

test ports {a port order unlike the schematic's fails} -body {
    amplifier::devices [variant {".subckt ota inp inn" ".subckt ota inn inp"}] $schematic
} -returnCodes error -match glob -result {*the ports of ota are not the schematic's}

# ----------------------------------------------------------------------------
#  Bad input
# ----------------------------------------------------------------------------

test garbled-file {an extraction cut off inside a line fails} -body {
    amplifier::devices [file join $cases garbled.spice] $schematic
} -returnCodes error -match glob -result {amplifier: *garbled.spice, ota: x35 has no l}

test missing-file {a missing netlist fails} -body {
    amplifier::devices [file join $cases nothing.spice] $schematic
} -returnCodes error -match glob -result {amplifier: no such file: *nothing.spice}

test no-subcircuit {a netlist without the OTA fails} -body {
    amplifier::devices [makeFile ".subckt other a b\nr1 a b 1k\n.ends other" other.spice] $schematic
} -returnCodes error -match glob -result {amplifier: *other.spice has no subcircuit ota}

test no-ends {a subcircuit that never ends fails} -body {
    amplifier::devices [variant {".ends ota" ""}] $schematic
} -returnCodes error -match glob -result {amplifier: *: the subcircuit ota has no .ends}

test bad-width {a width that is no number fails} -body {
    amplifier::devices [variant {"nf=2 w=10 l=0.5" "nf=2 w={wp} l=0.5"}] $schematic
} -returnCodes error -match glob -result {amplifier: *the w of x79 is not a number: "{wp}"}

test own-subcircuit {an instance of a subcircuit the selection cannot see into fails} -body {
    amplifier::devices [variant {".ends ota" "x1 fa vss half\n.ends ota"}] $schematic
} -returnCodes error -match glob -result {amplifier: *x1 is a "half", which is no kit device}

test unknown-resistor {a resistor model with no known noise vectors fails} -body {
    amplifier::vectors [list [dict create members {{x1 sky130_fd_pr__res_generic_po}}]] xdut.xota
} -returnCodes error -result {amplifier: no noise vectors are known for a sky130_fd_pr__res_generic_po}

test spice-numbers {sizes in metres and with suffixes read as um} {
    list [amplifier::Size 3u w] [amplifier::Size 3e-06 w] [amplifier::Size 0.5 l] [amplifier::Number 2 m]
} {3.0 3.0 0.5 2.0}

cleanupTests
