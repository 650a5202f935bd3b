# ==========================================================================
# ota.tcl                draws the cell ota of cells/ota.spice in Magic
# ==========================================================================
# Coordinates are in um with x = 0 on the axis of symmetry. Side A (xm1a,
# xm4a*, xm5a, xm3a, xm2a*, xrda*, and the n half of the CMFB, which senses
# outn) lies left, side B right, and the unit rows interleave in ABBA quads.
#
#   nwell  P1  top units         rows of D ABBABAAB D, A and B swapped row to row
#          P2  pmos cascodes     D A B D
#   psub   N1  nmos cascodes     D A B D
#          N2  bottom units      D ABBABAAB D
#          N3  resistors D ABBAAB D, the CMFB halves in its sides
#          N4  input pair        D ABBAABBABAAB D   (a finger an instance)
#          N5  tail units        rows of D TTTTTT D
# Wiring: m1 in the devices and gate buses, m2 tracks along the rows, m3
# trunks between them, m4 to the MIM top plates. Every port ends on the
# cell's outline: inp, outn and sensen on the left edge, inn, outp and
# sensep mirrored on the right.

# --------------------------------------------------------------------------
# Counts and sizes (um); a change here redraws the cell
# --------------------------------------------------------------------------
set n_top  16  ; set top_w  2.5 ; set top_l  4 ; set top_rows  4 ;# xm4a*/xm4b*, units a side
set n_bot  5   ; set bot_w  1   ; set bot_l  4                    ;# xm2a*/xm2b*, units a side
set n_tail 22  ; set tail_w 1.5 ; set tail_l 8 ; set tail_rows 4 ;# xmt*
set in_w   36  ; set in_l   0.5 ; set in_nf  6                    ;# xm1a/xm1b
set pc_w   12.5; set pc_l   0.5 ; set pc_nf  2                    ;# xm5a/xm5b
set nc_w   5   ; set nc_l   0.5                                   ;# xm3a/xm3b
set n_res  3   ; set rd_l   7.5                                     ;# xrda*/xrdb*, res_high_po_0p35 in series, a side
set cc_s   6.9 ; set cs_s   3.4                                   ;# MIM squares, Cc and Cs
set swn_w 0.42 ; set swn_l 0.15                                   ;# CMFB nfet_01v8_lvt switches
set swp_w 0.42 ; set swp_l 0.35                                   ;# CMFB pfet_01v8_lvt switches
set n_dummy 1                                                     ;# dummies at each row end

# Spacing
set gap       0.6  ;# diffusion to diffusion along a row
set ringgap   0.8  ;# outer diffusion to a guard ring's centre line
set res_pitch 3.0  ;# resistor to resistor
set sw_pitch  2.5  ;# CMFB switch column to column
set lane      0.55 ;# CMFB m2 track to track
# m3 trunk columns, |x|: vbp and tailn on the axis, tail (left) and vbn
# (right) beside it, then ba/bb, outn/outp, fa/fb; da/db land on the first
# resistors
set x_tailn 0 ; set x_tail 1.0 ; set x_b 2.5 ; set x_out 3.5 ; set x_f 5.0

# Start clean: Magic would load an old ota.mag and draw over it.
file mkdir build/layout
file delete -force build/layout/ota.gds {*}[glob -nocomplain build/layout/*.mag]
cd build/layout

if {[catch {

# Kit rules that place the generators' terminals
set g2d [dict get $sky130::ruleset gate_to_diffcont]  ;# gate edge to S/D contact centre
set ce  [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
set g2p(n) [dict get $sky130::ruleset gate_to_polycont] ;# gate edge to poly contact centre
set g2p(p) 0.32                                         ;# as sky130::sky130_fd_pr__pfet_01v8_draw sets it

# --------------------------------------------------------------------------
# Drawing helpers (um)
# --------------------------------------------------------------------------
proc u {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vw {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc pad {layer x y w {h ""}} { if {$h eq ""} { set h $w } ; vw $layer $x [expr {$y - $h/2}] [expr {$y + $h/2}] $w }
# Cuts are painted last, so that no later metal lands on them. The pads
# stay inside 0.3 um wires: m1 runs up and down, m2 across, m3 up and down.
set cuts {}
proc via1 {x y} { pad m1 $x $y 0.26 0.32 ; pad m2 $x $y 0.32 0.26 ; lappend ::cuts [list via1 $x $y 0.26] }
proc via2 {x y} { pad m2 $x $y 0.37 0.28 ; pad m3 $x $y 0.33 0.37 ; lappend ::cuts [list via2 $x $y 0.28] }
proc via3 {x y} { pad m3 $x $y 0.38 ; pad m4 $x $y 0.38 ; lappend ::cuts [list via3 $x $y 0.32] }
proc via12 {x y} { via1 $x $y ; via2 $x $y }
proc lmin {l} { return [tcl::mathfunc::min {*}$l] }
proc lmax {l} { return [tcl::mathfunc::max {*}$l] }

# --------------------------------------------------------------------------
# Device cells from the kit's generators (guard rings are drawn per row)
# --------------------------------------------------------------------------
load ota
proc gen {key dev args} {
    set p [sky130::${dev}_defaults]
    foreach {k v} $args { dict set p $k $v }
    set ::cell($key) [magic::gencell_makecell sky130::$dev {*}$p]
    load scratch                           ;# its extent, from a placement
    getcell $::cell($key) child 0 0 parent 0 0
    set ::bbox($key) [lmap v [box values] {expr {$v * 0.005}}]
    load ota
    lassign $::bbox($key) x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} { error "the generator drew nothing for $dev $args" }
    set ::hx($key) [expr {($x2 - $x1) / 2.0}] ; set ::hy($key) [expr {($y2 - $y1) / 2.0}]
    set ::cy($key) 0
}
proc mos {key kind dev w l nf args} {
    gen $key $dev w $w l $l nf $nf guard 0 {*}$args
    set ::dev($key) [dict create kind $kind w $w l $l nf $nf]
    load $::cell($key)                     ;# the diffusion's centre, off 0 with one row of gate contacts
    select top cell
    select area ${kind}diff
    lassign [select bbox] - y1 - y2
    set ::cy($key) [expr {($y1 + $y2) * 0.0025}]
    select clear
    load ota
}
mos top  p sky130_fd_pr__pfet_01v8     $top_w  $top_l  1
mos pcas p sky130_fd_pr__pfet_01v8     [expr {$pc_w / double($pc_nf)}] $pc_l $pc_nf
mos ncas n sky130_fd_pr__nfet_01v8     $nc_w   $nc_l   1
mos bot  n sky130_fd_pr__nfet_01v8     $bot_w  $bot_l  1 botc 0  ;# no lower gate contacts, see N2
mos pin  n sky130_fd_pr__nfet_01v8_lvt [expr {$in_w / double($in_nf)}] $in_l 1
mos tail n sky130_fd_pr__nfet_01v8     $tail_w $tail_l 1
mos swn  n sky130_fd_pr__nfet_01v8_lvt $swn_w  $swn_l  1
mos swp  p sky130_fd_pr__pfet_01v8_lvt $swp_w  $swp_l  1
gen res sky130_fd_pr__res_high_po_0p35 l $rd_l guard 0
gen cc  sky130_fd_pr__cap_mim_m3_1 w $cc_s l $cc_s
gen cs  sky130_fd_pr__cap_mim_m3_1 w $cs_s l $cs_s
cellname delete scratch

# A transistor cell's terminals about its centre: S/D stripe k (0..nf,
# m1 0.23 wide), finger k's gate contacts (m1 0.23 high at +-gy, as wide as
# the gate less 0.02 a side, 0.29 at least), the diffusion's half width
proc fp {t}    { dict with ::dev($t) {} ; return [expr {$l + 2 * $::g2d}] }
proc sx {t k}  { return [expr {($k - [dict get $::dev($t) nf] / 2.0) * [fp $t]}] }
proc gx {t k}  { return [expr {($k + 0.5 - [dict get $::dev($t) nf] / 2.0) * [fp $t]}] }
proc gy {t}    { dict with ::dev($t) {} ; return [expr {$w / 2.0 + $::g2p($kind)}] }
proc phw {t}   { return [expr {max([dict get $::dev($t) l] / 2.0 - 0.02, 0.145)}] }
proc dhw {t}   { return [expr {[dict get $::dev($t) nf] * [fp $t] / 2.0 + $::ce}] }
proc pitch {t} { return [expr {2 * [dhw $t] + $::gap}] }
# A ring's centre line from a row's centre: contact, gate bus (0.3 over 0.3), 0.55
proc rung {t bus} { return [expr {[gy $t] + ($bus ? 0.715 : 0.115) + 0.55}] }
proc ringx {t pattern} { return [expr {([string length $pattern] - 1) / 2.0 * [pitch $t] + [dhw $t] + $::ringgap}] }

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
# A row of cells by a pattern string, centred on x = 0; returns {letter x ...}
proc row {key pattern yc p} {
    set n [string length $pattern] ; set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {($i - ($n - 1) / 2.0) * $p}]
        getcell $::cell($key) child 0 0 parent [u $x] [u [expr {$yc - $::cy($key)}]]
        lappend out [string index $pattern $i] $x
    }
    return $out
}
# Common-centroid interleave of n units a side in ABBA quads. With an even
# n the later half of the quads is BAAB, so that each side owns one end.
proc abba {n} {
    set s ""
    for {set i 0} {$i < 2 * $n} {incr i} {
        set a [expr {$i % 4 == 0 || $i % 4 == 3}]
        if {$n % 2 == 0 && $i / 4 >= ($n / 2 + 1) / 2} { set a [expr {!$a}] }
        append s [expr {$a ? "A" : "B"}]
    }
    return $s
}
# Dummies at both ends of a pattern, one more where a side owns both active
# ends, so that both sides see the same neighbours
proc ends {s} {
    set d [string repeat D [expr {$::n_dummy + ([string index $s 0] eq [string index $s end])}]]
    return $d$s$d
}
proc xs {placed letters} {
    set out {}
    foreach {c x} $placed { if {[string first $c $letters] >= 0} { lappend out $x } }
    return $out
}
proc at {t xlist k} { return [lmap x $xlist {expr {$x + [sx $t $k]}}] }
# m2 tracks evenly inside a row's diffusion: sets t(name) top down
proc lanes {t yc args} {
    set n [llength $args] ; set w [dict get $::dev($t) w]
    set p [expr {$n > 1 ? min(2.0, floor(($w - 0.4) / ($n - 1) * 100) / 100.0) : 0}]
    if {$n > 1 && $p < 0.5} { error "$t: W = $w um holds no $n tracks" }
    set k 0
    foreach name $args { set ::t($name) [expr {$yc + (($n - 1) / 2.0 - $k) * $p}] ; incr k }
}
# A track at y with a via1 at each x of vias, long enough to reach x's in also
proc track {y vias {also {}}} {
    foreach x $vias { via1 $x $y }
    set all [concat $vias $also]
    hw m2 $y [expr {[lmin $all] - 0.2}] [expr {[lmax $all] + 0.2}]
}
# A trunk in m3 at x with a via2 at each y
proc trunk {x args} { vw m3 $x [lmin $args] [lmax $args] 0.4 ; foreach y $args { via2 $x $y } }
# A gate bus above (side 1) or below (-1) a row, with a stub to each gate
# contact of the devices at xlist; returns its y
proc gbus {t xlist yc side} {
    set gy [gy $t] ; set h [phw $t] ; set gs {}
    foreach x $xlist {
        for {set k 0} {$k < [dict get $::dev($t) nf]} {incr k} {
            set g [expr {$x + [gx $t $k]}] ; lappend gs $g
            rect m1 [expr {$g - $h}] [expr {$yc + $side * ($gy - 0.115)}] [expr {$g + $h}] [expr {$yc + $side * ($gy + 0.715)}]
        }
    }
    hw m1 [expr {$yc + $side * ($gy + 0.565)}] [expr {[lmin $gs] - $h}] [expr {[lmax $gs] + $h}]
    return [expr {$yc + $side * ($gy + 0.565)}]
}
# Dummies: gate and stripes joined in m1 and strapped to the ring's side
proc dummies {t placed yc xring} {
    dict with ::dev($t) {}
    foreach x [xs $placed D] {
        set a [expr {$x + [sx $t 0]}] ; set b [expr {$x + [sx $t $nf]}]
        rect m1 [expr {$a - 0.115}] [expr {$yc + $w / 2.0 - 0.3}] [expr {$b + 0.115}] [expr {$yc + [gy $t] + 0.115}]
        hw m1 $yc [expr {$x < 0 ? $a : $b}] [expr {$x < 0 ? -$xring : $xring}]
    }
}
# A guard ring on the taps' centre lines, by the kit's procs; m1 (and mcon)
# on the sides listed, the others li only
proc ring {kind x1 y1 x2 y2 sides} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach s $sides {
        switch $s {
            n { hw m1 $y2 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] 0.29 ; lappend ::cuts [list mcon-h $y2 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] }
            s { hw m1 $y1 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] 0.29 ; lappend ::cuts [list mcon-h $y1 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] }
            e { vw m1 $x2 [expr {$y1 - 0.145}] [expr {$y2 + 0.145}] 0.29 ; lappend ::cuts [list mcon-v $x2 [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]] }
            w { vw m1 $x1 [expr {$y1 - 0.145}] [expr {$y2 + 0.145}] 0.29 ; lappend ::cuts [list mcon-v $x1 [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]] }
        }
    }
}

# A port: a wire on layer from (x, y) straight out to the cell's edge on
# side n, s, e or w, drawn once the outline is known
set edges {}
proc edge {name layer side x y} { dict set ::edges $name [list $layer $side $x $y] }
# A gate bus out to both side edges in m2 from its end gates at +-x, so that
# both sides see it alike; the port on one side
proc sides {name y x side} {
    foreach s {-1 1} { via1 [expr {$s * $x}] $y ; hw m2 $y [expr {$s * $x}] [expr {$s * $::X}] }
    edge $name m2 $side [expr {$side eq "w" ? -$::X : $::X}] $y
}

load ota
foreach {key n} [list bot $n_bot pin $in_nf res $n_res] { set pat($key) [ends [abba $n]] }
set d [string repeat D $n_dummy]
foreach key {pcas ncas} { set pat($key) ${d}AB$d }
if {$n_top % $top_rows} { error "the top units do not split into whole rows" }
set pat(top)  [ends [abba [expr {$n_top / $top_rows}]]]
# Tail rows take the units in turn, so they differ by one unit at most
for {set r 0} {$r < $tail_rows} {incr r} {
    set pat(tail,$r) $d[string repeat T [expr {($n_tail + $tail_rows - 1 - $r) / $tail_rows}]]$d
}
set xres [expr {([string length $pat(res)] - 1) / 2.0 * $res_pitch + $hx(res)}]
set x_d  [expr {(([string length $pat(res)] - 1) / 2.0 - [string first A $pat(res)]) * $res_pitch}]
# The CMFB halves beside the resistors: switch columns TG4 (x0) to TG3 (x3)
# in an n ring 1.3 from the resistors, Cs under them, Cc beyond the ring
set x0 [expr {$xres + 1.3 + 0.265 + $ringgap + [dhw swp]}]
set x3 [expr {$x0 + 3 * $sw_pitch}]
set xi [expr {$x0 - [dhw swp] - $ringgap}]
set xr [expr {$x3 + [dhw swp] + $ringgap}]
set x_cc [expr {$xr + 0.865 + $hx(cc)}]
# Every ring has the one half width X
set X [lmax [list [ringx top $pat(top)] [ringx pcas $pat(pcas)] [ringx ncas $pat(ncas)] [ringx bot $pat(bot)] \
    [ringx pin $pat(pin)] [ringx tail $pat(tail,0)] [expr {$x_cc + $hx(cc) + 1.0}]]]

# P1: top units, rows alternately ABBA... and BAAB...; tracks fa (A drains),
# vdd (sources and ring), fb (B drains), fa and fb swapped row to row so
# that each sees the gate buses alike
set rg(P1b) 0
for {set r 0} {$r < $top_rows} {incr r} {
    set rg(P1t) $rg(P1b)
    set yc [expr {$rg(P1t) - [rung top 1]}]
    set rg(P1b) [expr {$yc - [rung top 0]}]
    set P1 [row top [expr {$r % 2 ? [string map {A B B A} $pat(top)] : $pat(top)}] $yc [pitch top]]
    lanes top $yc {*}[expr {$r % 2 ? {fb1 vdd fa1} : {fa1 vdd fb1}}]
    track $t(fa1) [at top [xs $P1 A] 0] [expr {-$x_f}]
    track $t(fb1) [at top [xs $P1 B] 0] $x_f
    track $t(vdd) [concat [at top [xs $P1 AB] 1] [expr {-$X}] $X]
    lappend yt(fa) $t(fa1) ; lappend yt(fb) $t(fb1)
    lappend b(vbp) [gbus top [xs $P1 AB] $yc 1]
    dummies top $P1 $yc $X
    ring n [expr {-$X}] $rg(P1b) $X $rg(P1t) {n s e w}
}
foreach yb $b(vbp) { via1 0 $yb }
trunk 0 {*}$b(vbp)
edge vbp m3 n 0 [lmax $b(vbp)]
edge vdd m1 n [expr {-$X / 2.0}] 0

# P2: pmos cascodes, stripes D S D (drains even); tracks fa|fb, outn|outp
set y(P2) [expr {$rg(P1b) - [rung pcas 1]}]
set rg(P2b) [expr {$y(P2) - [rung pcas 0]}]
set P2 [row pcas $pat(pcas) $y(P2) [pitch pcas]]
lanes pcas $y(P2) f2 o2
set ev {} ; set od {}
for {set k 0} {$k <= $pc_nf} {incr k} { lappend [expr {$k % 2 ? "od" : "ev"}] $k }
foreach s {-1 1} side {A B} {
    track $t(f2) [concat {*}[lmap k $od {at pcas [xs $P2 $side] $k}]] [expr {$s * $x_f}]
    track $t(o2) [concat {*}[lmap k $ev {at pcas [xs $P2 $side] $k}]] [expr {$s * $x_out}]
}
set b(vbpc) [gbus pcas [xs $P2 AB] $y(P2) 1]
sides vbpc $b(vbpc) [expr {[lmax [xs $P2 AB]] + [gx pcas [expr {$pc_nf - 1}]]}] w
dummies pcas $P2 $y(P2) $X
ring n [expr {-$X}] $rg(P2b) $X $rg(P1b) {s e w}

# N1: nmos cascodes, drains outside (outn|outp), sources inside (ba|bb)
set rg(N1t) [expr {$rg(P2b) - 0.265 - 1.3}]      ;# past the nwell by 1.3
set y(N1) [expr {$rg(N1t) - [rung ncas 1]}]
set rg(N1b) [expr {$y(N1) - [rung ncas 0]}]
set N1 [row ncas $pat(ncas) $y(N1) [pitch ncas]]
lanes ncas $y(N1) o1 b1
track $t(o1) [at ncas [xs $N1 A] 0] [expr {-$x_out}] ; track $t(o1) [at ncas [xs $N1 B] 1] $x_out
track $t(b1) [at ncas [xs $N1 A] 1] [expr {-$x_b}]   ; track $t(b1) [at ncas [xs $N1 B] 0] $x_b
set b(vbnc) [gbus ncas [xs $N1 AB] $y(N1) 1]
sides vbnc $b(vbnc) [expr {[lmax [xs $N1 AB]] + [gx ncas 0]}] e
dummies ncas $N1 $y(N1) $X
ring p [expr {-$X}] $rg(N1b) $X $rg(N1t) {n s e w}

# The outputs leave in the gap between the wells
set ygap [expr {($rg(P2b) + $rg(N1t)) / 2.0}]
foreach s {-1 1} net {outn outp} side {w e} {
    trunk [expr {$s * $x_out}] $t(o2) $ygap $t(o1)
    edge $net m2 $side [expr {$s * $x_out}] $ygap
}

# N2: bottom units, drains left on ba/bb in the row. A 1 um row holds only
# two tracks, so the sources leave below it for da/db.
set y(N2) [expr {$rg(N1b) - [rung bot 1]}]
set N2 [row bot $pat(bot) $y(N2) [pitch bot]]
lanes bot $y(N2) ba bb
set t(da) [expr {$y(N2) - $bot_w / 2.0 - 0.45}] ; set t(db) [expr {$t(da) - $lane}]
set rg(N2b) [expr {$t(db) - 0.7}]
track $t(ba) [at bot [xs $N2 A] 0] [expr {-$x_b}] ; track $t(bb) [at bot [xs $N2 B] 0] $x_b
foreach s {-1 1} side {A B} net {da db} {
    set xsrc [at bot [xs $N2 $side] 1]
    foreach x $xsrc { vw m1 $x [expr {$y(N2) - $bot_w / 2.0 + 0.1}] $t($net) 0.23 }
    track $t($net) $xsrc [expr {$s * $x_d}]
}
set b(cmfb) [gbus bot [xs $N2 AB] $y(N2) 1]
sides cmfb $b(cmfb) [expr {[lmax [xs $N2 AB]] + [gx bot 0]}] w
dummies bot $N2 $y(N2) $X
ring p [expr {-$X}] $rg(N2b) $X $rg(N1b) {n s e w}

# N3 holds the resistors and, in its sides, the CMFB. Levels down from the
# band's top rung Y0: nfets, their p tap strip, m2 tracks, straps, pfets,
# then Cs under the pfets' ring with cmfb's m4 below it.
set Y0 $rg(N2b)
set y(swn) [expr {$Y0 - 1.15}]
set ystrip [expr {$y(swn) - [gy swn] - 0.515}]
# The m2 tracks run between the nfets' and the pfets' inner gate contacts.
# Each clock has its complement beside it, and the nfets' gate stubs must
# be as long as the pfets', so the nfets take ph2 at the top and the pfets
# ph2b at the bottom, each with a companion line (ph2b+, ph2+) beside it,
# and ph1|ph1b lie at the centre. vcm and vbcm guard the outer clocks.
set k 0
foreach net {vcm ph2 ph2b+ ph1 ph1b ph2+ ph2b vbcm} { set t($net) [expr {$ystrip - [incr k] * $lane}] }
set ys [expr {$t(vbcm) - $lane}]                                ;# straps, riser vias
set y(swp) [expr {$t(ph2) + $t(ph2b) - $y(swn) + [gy swn] - [gy swp]}]
if {$y(swp) + [gy swp] > $ys - 0.45} { error "the pfets' gate contacts reach the straps" }
set rg(swp) [expr {$y(swp) + [gy swp] + 0.515}]                 ;# their n ring's top, li only
set rg(swb) [expr {$y(swp) - [gy swp] - 0.515}]
set capy(cc) [expr {$y(swp) + 0.2 - 2 * $hy(cc)}]               ;# caps' bottom edges
set capy(cs) [expr {$rg(swb) - 0.3 - 2 * $hy(cs)}]
set ymc [expr {$capy(cs) - 0.75}]
set band [expr {max(2 * ($hy(res) + $ringgap), $Y0 - $capy(cc) + 0.6)}]
set rg(N3b) [expr {$Y0 - $band}]
set y(N3) [expr {$Y0 - $hy(res) - $ringgap}]                    ;# at the top, the upper ends above the tracks

# N3: resistors. Each side's string starts at its d trunk on the first
# resistor, links bottom, top, ... along the side's resistors, and ends on
# a rung; side B takes its resistors from the right.
set N3 [row res $pat(res) $y(N3) $res_pitch]
set pady [expr {($rd_l / 2.0 + $hy(res)) / 2.0}]   ;# on the end contacts
foreach {c x} $N3 {
    if {$c eq "D"} { vw m1 $x [expr {$y(N3) + $pady}] $Y0 ; vw m1 $x [expr {$y(N3) - $pady}] $rg(N3b) }
}
foreach side {A B} dy {0.3 -0.3} {
    set chain [xs $N3 $side]
    if {$side eq "B"} { set chain [lreverse $chain] }
    for {set k 1} {$k < $n_res} {incr k} {
        track [expr {$y(N3) + ($k % 2 ? -$pady : $pady) + $dy}] [lrange $chain [expr {$k - 1}] $k]
    }
    set end [expr {$n_res % 2 ? -1 : 1}]
    vw m1 [lindex $chain end] [expr {$y(N3) + $end * $pady}] [expr {$end < 0 ? $rg(N3b) : $Y0}]
}
ring p [expr {-$X}] $rg(N3b) $X $Y0 {n s e w}

# N4: input pair, drains left (fa/fb), sources right (tailn); inp above, inn below
set y(N4) [expr {$rg(N3b) - [rung pin 1]}]
set rg(N4b) [expr {$y(N4) - [rung pin 1]}]
set N4 [row pin $pat(pin) $y(N4) [pitch pin]]
lanes pin $y(N4) fa4 tn4 fb4
track $t(fa4) [at pin [xs $N4 A] 0] [expr {-$x_f}] ; track $t(fb4) [at pin [xs $N4 B] 0] $x_f
track $t(tn4) [at pin [xs $N4 AB] 1] $x_tailn
set b(inp) [gbus pin [xs $N4 A] $y(N4) 1]
set b(inn) [gbus pin [xs $N4 B] $y(N4) -1]
dummies pin $N4 $y(N4) $X
ring p [expr {-$X}] $rg(N4b) $X $rg(N3b) {n s e w}

# The inputs leave over the end dummies on the row's centre line, mirrored
foreach net {inp inn} side {w e} xg [list [lmin [xs $N4 A]] [lmax [xs $N4 B]]] {
    set x [expr {$side eq "w" ? [lmin [xs $N4 D]] : [lmax [xs $N4 D]]}]
    hw m1 $b($net) $x $xg
    via12 $x $b($net)
    vw m3 $x $b($net) $y(N4) 0.4
    via2 $x $y(N4)
    edge $net m2 $side $x $y(N4)
}

# N5: tail units in rows, drains left (tailn), sources right (the tail pin)
set rg(N5b) $rg(N4b)
for {set r 0} {$r < $tail_rows} {incr r} {
    set rg(N5t) $rg(N5b)
    set yc [expr {$rg(N5t) - [rung tail 1]}]
    set rg(N5b) [expr {$yc - [rung tail 0]}]
    set N5 [row tail $pat(tail,$r) $yc [pitch tail]]
    lanes tail $yc tn5 tail
    track $t(tn5) [at tail [xs $N5 T] 0] $x_tailn ; track $t(tail) [at tail [xs $N5 T] 1]
    lappend yt(tn) $t(tn5) ; lappend yt(tail) $t(tail)
    lappend b(vbn) [gbus tail [xs $N5 T] $yc 1]
    dummies tail $N5 $yc $X
    ring p [expr {-$X}] $rg(N5b) $X $rg(N5t) {n s e w}
}
foreach yb $b(vbn) { via1 $x_tail $yb }
trunk $x_tail {*}$b(vbn)
trunk [expr {-$x_tail}] {*}$yt(tail)
edge vbn m3 s $x_tail [lmin $b(vbn)]
edge tail m3 s [expr {-$x_tail}] [lmin $yt(tail)]
edge vss m1 s [expr {$X / 2.0}] $rg(N5b)

# Trunks between the rows' tracks
trunk [expr {-$x_f}] {*}$yt(fa) $t(f2) $t(fa4) ; trunk $x_f {*}$yt(fb) $t(f2) $t(fb4)
vw m3 [expr {-$x_f}] $t(fb4) $t(fa4) 0.4      ;# on to fb's level, to see the input pair as fb does
trunk [expr {-$x_b}] $t(b1) $t(ba)             ; trunk $x_b $t(b1) $t(bb)
foreach s {-1 1} net {da db} {
    trunk [expr {$s * $x_d}] $t($net) [expr {$y(N3) + $pady}]
    via1 [expr {$s * $x_d}] [expr {$y(N3) + $pady}]
}
trunk $x_tailn $t(tn4) {*}$yt(tn)

# --------------------------------------------------------------------------
# CMFB: transmission gates, nfet over pfet, joined by m1 lines that cross
# the taps. The n half (left) mirrors the p half; from the axis out:
#   TG4 [cmfb|csb]  TG2 [csb|vbcm]  TG1 [vcm|cst]  TG3 [cst|sense]  Cc
# --------------------------------------------------------------------------
set cols {}
foreach {in out g} {cmfb csb ph2 csb vbcm ph1 vcm cst ph1 cst sense ph2} {
    lappend cols [expr {$x0 + [llength $cols] / 4 * $sw_pitch}] $in $out $g
}
set linein  [expr {max([phw swn], [phw swp]) + 0.15}]   ;# the lines clear the inner gate contacts
set lineoff [expr {$linein + 0.33}]
set lx [expr {($lineoff + $linein) / 2.0}]
foreach s {-1 1} {
    set sd [expr {$s < 0 ? "n" : "p"}]
    foreach {ax in out g} $cols {
        foreach v {in out} { if {[set $v] in {sense cst csb}} { set $v [set $v]$sd } }
        set x [expr {$s * $ax}]
        getcell $cell(swn) child 0 0 parent [u $x] [u $y(swn)]
        getcell $cell(swp) child 0 0 parent [u $x] [u $y(swp)]
        foreach side {-1 1} {
            set xl [expr {$x + $side * $lx}]
            vw m1 $xl $y(swp) $y(swn) 0.33
            foreach dv {swn swp} {   ;# a tab from each stripe out to its line
                set h [expr {[dict get $dev($dv) w] / 2.0}]
                rect m1 [expr {$x + $side * ([sx $dv 1] - 0.115)}] [expr {$y($dv) - $h}] [expr {$x + $side * $lineoff}] [expr {$y($dv) + $h}]
            }
            lappend lines([expr {$side * $s < 0 ? $in : $out}]) $xl
        }
        # the outer gate contacts, unused, get m1 enough for its minimum area (m1.6)
        rect m1 [expr {$x - [phw swn]}] [expr {$y(swn) + [gy swn] - 0.115}] [expr {$x + [phw swn]}] [expr {$y(swn) + [gy swn] + 0.215}]
        rect m1 [expr {$x - [phw swp]}] [expr {$y(swp) - [gy swp] + 0.115}] [expr {$x + [phw swp]}] [expr {$y(swp) - [gy swp] - 0.215}]
        # the inner ones: nfet down to ph1/ph2, pfet up to ph1b/ph2b
        vw m1 $x [expr {$y(swn) - [gy swn] + 0.115}] [expr {$t($g) - 0.16}] [expr {2 * [phw swn]}]
        via1 $x $t($g)
        vw m1 $x [expr {$y(swp) + [gy swp] - 0.115}] [expr {$t(${g}b) + 0.16}] [expr {2 * [phw swp]}]
        via1 $x $t(${g}b)
    }
    # a p tap strip under the nfets, tied beyond TG3 to the band's top rung
    set xo [expr {$s * ($x3 + 1.15)}]
    box values [u [expr {min($s * ($x0 - 1.2), $s * ($x3 + 1.4))}]] [u [expr {$ystrip - 0.085}]] \
        [u [expr {max($s * ($x0 - 1.2), $s * ($x3 + 1.4))}]] [u [expr {$ystrip + 0.085}]]
    sky130::subconn_draw
    vw m1 $xo $ystrip $Y0 0.3
    hw m1 $ystrip [expr {$xo - 0.25}] [expr {$xo + 0.25}] 0.29
    lappend cuts [list mcon-h $ystrip [expr {$xo - 0.15}] [expr {$xo + 0.15}]]
    # an n ring round the pfets, tied in m3 up its inner side to the P2 ring
    ring n [expr {min($s * $xi, $s * $xr)}] $rg(swb) [expr {max($s * $xi, $s * $xr)}] $rg(swp) {s e w}
    via12 [expr {$s * $xi}] $rg(P2b) ; via12 [expr {$s * $xi}] $y(swp)
    vw m3 [expr {$s * $xi}] $y(swp) $rg(P2b) 0.4
}
# The clocks and vcm, vbcm run edge to edge, and every line that crosses
# them sees each clock and its complement alike. ph2+ and ph2b+ join their
# nets at the axis.
foreach net {ph2 ph2b+ ph1 ph1b ph2+ ph2b} { hw m2 $t($net) [expr {-$X}] $X }
foreach net {ph1 ph1b ph2 ph2b} { edge $net m2 w [expr {-$X}] $t($net) }
trunk -0.6 $t(ph2) $t(ph2+) ; trunk 0.6 $t(ph2b+) $t(ph2b)
foreach net {vcm vbcm} { track $t($net) $lines($net) [list [expr {-$X}] $X] ; edge $net m2 e $X $t($net) }
foreach net {cstp cstn csbp csbn} { hw m1 $ys [expr {[lmin $lines($net)] - 0.165}] [expr {[lmax $lines($net)] + 0.165}] }

# MIM caps, the n half mirrored so that each bottom plate's m4 strip lies
# outside. cst drops to Cs in m3 and csb to its top plate in m4. sense runs
# in m3 from TG3 into Cc and on to the edge, and cmfb reaches Cc's top plate
# in m4 below Cs.
set x_cs [expr {$x0 - $lx + 1.5 + $hx(cs)}]   ;# plate 1.3 from cmfb's m3 (capm.11)
foreach {ok what} [list \
    [expr {[lmin $lines(cstp)] + 0.2 <= $x_cs + $hx(cs) - 0.1}] "cst on Cs" \
    [expr {[lmax $lines(csbp)] - 0.19 >= $x_cs - $hx(cs) + 0.4}] "csb on Cs" \
    [expr {$ymc - 0.2 >= $capy(cc) + 0.5}] "cmfb on Cc"] {
    if {!$ok} { error "the CMFB does not fit: $what" }
}
foreach s {-1 1} {
    set sd [expr {$s < 0 ? "n" : "p"}]
    foreach k {cc cs} {
        set x [expr {$s * [set x_$k]}]
        getcell $cell($k) {*}[expr {$s < 0 ? "h" : ""}] child 0 0 parent [u $x] [u [expr {$capy($k) + $hy($k)}]]
        set top($k) [expr {$x - $s * ($hx($k) - 0.2 - [set ${k}_s] / 2.0)}]   ;# capm centre (bot_surround 0.2)
        set edge($k) [expr {$x - $s * $hx($k)}]                                ;# inner edge
    }
    set xc [expr {$s * [lmin [lmap v $lines(cst$sd) {expr {$s * $v}}]]}]     ;# cst, inner end of the strap
    via12 $xc $ys
    vw m3 $xc [expr {$capy(cs) + 2 * $hy(cs) - 0.5}] $ys 0.4
    set xb [expr {$s * [lmax [lmap v $lines(csb$sd) {expr {$s * $v}}]]}]     ;# csb, outer end of its strap
    via12 $xb $ys ; via3 $xb $ys ; pad m3 $xb $ys 0.5                          ;# m3 minimum area (m3.6)
    vw m4 $xb [expr {$capy(cs) + 2 * $hy(cs) - 0.6}] $ys 0.38
    set xsn [lindex $lines(sense$sd) 0]
    via12 $xsn $y(swp)
    hw m3 $y(swp) $xsn [expr {$edge(cc) + $s * 0.5}] 0.4
    edge sense$sd m3 [expr {$s < 0 ? "w" : "e"}] [expr {$s * ($x_cc + $hx(cc) - 0.3)}] [expr {$capy(cc) + $hy(cc)}]
    set xm [expr {$s * ($x0 - $lx)}]
    via12 $xm $ys
    vw m3 $xm [expr {$ymc - 0.19}] $b(cmfb) 0.4
    via3 $xm $ymc
    hw m4 $ymc $xm $top(cc) 0.4
    via12 $xm $b(cmfb)
}

# --------------------------------------------------------------------------
# Cuts, then the ports in the schematic's order, each out to the outline
# --------------------------------------------------------------------------
foreach c $cuts {
    lassign $c layer c1 c2 c3
    switch $layer {
        mcon-v  { vw mcon $c1 $c2 $c3 0.17 }
        mcon-h  { hw mcon $c1 $c2 $c3 0.17 }
        default { pad $layer $c1 $c2 $c3 }
    }
}
catch {cellname delete "(UNNAMED)"}   ;# Magic's empty start-up cell, which it cannot save
select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
foreach name {inp inn outp outn sensep sensen cmfb tail vbp vbpc vbnc vbn vbcm vcm ph1 ph1b ph2 ph2b vdd vss} {
    lassign [dict get $edges $name] layer side x yp
    set w [expr {$layer in {m3 m4} ? 0.4 : 0.3}]
    switch $side {
        w { hw $layer $yp $x1 $x $w ; set lb [list $x1 [expr {$yp - 0.05}] [expr {$x1 + 0.1}] [expr {$yp + 0.05}]] }
        e { hw $layer $yp $x $x2 $w ; set lb [list [expr {$x2 - 0.1}] [expr {$yp - 0.05}] $x2 [expr {$yp + 0.05}]] }
        n { vw $layer $x $yp $y2 $w ; set lb [list [expr {$x - 0.05}] [expr {$y2 - 0.1}] [expr {$x + 0.05}] $y2] }
        s { vw $layer $x $y1 $yp $w ; set lb [list [expr {$x - 0.05}] $y1 [expr {$x + 0.05}] [expr {$y1 + 0.1}]] }
    }
    box values {*}[lmap v $lb {u $v}]
    label $name c $layer
    port make
}

puts [format "ota: %.3f x %.3f um, %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
writeall force
gds write ota.gds

} problem]} {
    puts stderr "ota.tcl failed: $::errorInfo"
    exit 1
}
quit -noprompt
