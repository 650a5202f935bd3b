* ==========================================================================
* schematic.spice        the OTA of an earlier design, frozen for the cases
* ==========================================================================
* Sizes from design/size_ota.tcl (make size), which solves the gm/ID flow at
* ss, 85 C, high cap in units of the bias currents: 6 tail units, 6 top
* units and 6 bottom units a side. The gm/ID, ID and Vdsat quoted beside
* each device are its printout at that corner. Mirrored currents are built
* from repeated instances of the biasgen diode's geometry, because the kit's
* model bins make a wider or multi-finger device track it badly across
* corners (11.0 to 13.7 for a nominal 10 between ff and ss cold). Junction
* areas are estimates, w x 0.29 um for each diffusion. Wire loads come from
* the extraction of the drawn cell.

.subckt ota inp inn outp outn sensep sensen cmfb tail vbp vbpc vbnc vbn
+ vbcm vcm ph1 ph1b ph2 ph2b vdd vss

* --------------------------------------------------------------------------
* Input pair and tail
* --------------------------------------------------------------------------
xm1a fa inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=6 ad=10.4 as=10.4 pd=72.6 ps=72.6   ; 6 uA, gm/ID 20.8, the least current that settles in the sizing flow
xm1b fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=6 ad=10.4 as=10.4 pd=72.6 ps=72.6   ; matched to xm1a
xmt0 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; tail unit, 2 uA, gm/ID 11.0, vdsat 0.17 V, the biasgen vbn diode's geometry
xmt1 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; as xmt0
xmt2 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; as xmt0
xmt3 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; as xmt0
xmt4 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; as xmt0
xmt5 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6   ; as xmt0

* --------------------------------------------------------------------------
* Folded branches
* --------------------------------------------------------------------------
xm4a0 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; top unit, 2 uA, gm/ID 9.7, vdsat 0.16 V for low noise, the biasgen vbp diode's geometry
xm4a1 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4a2 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4a3 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4a4 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4a5 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4b0 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4b1 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4b2 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4b3 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4b4 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm4b5 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6   ; as xm4a0
xm5a outn vbpc fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  ; pmos cascode, 6 uA, gm/ID 13.0, short for the fold-node pole
xm5b outp vbpc fb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  ; matched to xm5a
xm3a outn vbnc ba vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; nmos cascode, 6 uA, gm/ID 15.8
xm3b outp vbnc bb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; matched to xm3a
xm2a0 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; bottom unit, 1 uA, gm/ID 12.2, vdsat 0.15 V and 8 um2 against thermal and flicker noise
xm2a1 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2a2 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2a3 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2a4 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2a5 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2b0 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2b1 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2b2 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2b3 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2b4 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0
xm2b5 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xm2a0

* The kit's nfet_01v8 has a noise gamma near 2.2, so bare bottom units would be
* the largest noise source. One resistor a side under them brings their
* gamma to 0.94 in the sizing flow, at the cost of 68 mV of swing headroom.
xrda da vss vss sky130_fd_pr__res_high_po_0p35 l=9     ; degeneration, 11.3 kohm at ss high R, 9.0 at low R, 85 C
xrdb db vss vss sky130_fd_pr__res_high_po_0p35 l=9     ; matched to xrda

* --------------------------------------------------------------------------
* Switched-capacitor CMFB
* --------------------------------------------------------------------------
* Cs is charged to vcm - vbcm in ph1 and shares it with Cc in ph2, so the
* outputs settle where sense - cmfb = vcm - vbcm.
xccp cmfb sensep sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9     ; Cc 100 fF
xccn cmfb sensen sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9     ; Cc 100 fF
xcsp csbp cstp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4       ; Cs 25 fF, a quarter of Cc
xcsn csbn cstn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4       ; Cs 25 fF

* refresh in ph1
xs1pn cstp ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum, 25 fF settles in ns
xs1pp cstp ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum lvt pfet
xs2pn csbp ph1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs2pp csbp ph1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp
xs1nn cstn ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs1np cstn ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp
xs2nn csbn ph1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs2np csbn ph1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp

* share in ph2
xs3pn cstp ph2 sensep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs3pp cstp ph2b sensep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp
xs4pn csbp ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs4pp csbp ph2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp
xs3nn cstn ph2 sensen vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs3np cstn ph2b sensen vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp
xs4nn csbn ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pn
xs4np csbn ph2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; as xs1pp

.ends ota
