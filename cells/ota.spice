* ==========================================================================
* ota.spice              folded-cascode OTA with switched-capacitor CMFB
* ==========================================================================
* Every mirrored current is built from repeated units of 0.5 uA, each the
* geometry of the biasgen diode that sets it: 22 tail units, 16 top units
* and 5 bottom units a side. The tail is larger than a side's top current,
* so the cascode on the slewing side starves for the first tens of ns of
* each phase (design note 15). Junction areas are estimates, w x 0.29 um
* for each diffusion. Wire loads come from the extraction of the drawn
* cell.

.subckt ota inp inn outp outn sensep sensen cmfb tail vbp vbpc vbnc vbn
+ vbcm vcm ph1 ph1b ph2 ph2b vdd vss

* --------------------------------------------------------------------------
* Input pair and tail
* --------------------------------------------------------------------------
xm1a fa inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=6 ad=10.4 as=10.4 pd=72.6 ps=72.6   ; 5.5 uA, gm/ID near 20, holds the phase-2 loop above 4.8 MHz at ss_hot
xm1b fb inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=6 ad=10.4 as=10.4 pd=72.6 ps=72.6   ; matched to xm1a
xmt00 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; tail unit, 0.5 uA, vdsat 0.17 V, the biasgen vbn diode's geometry
xmt01 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt02 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt03 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt04 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt05 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt06 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt07 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt08 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt09 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt10 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt11 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt12 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt13 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt14 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt15 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt16 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt17 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt18 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt19 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt20 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00
xmt21 tailn vbn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; as xmt00

* --------------------------------------------------------------------------
* Folded branches
* --------------------------------------------------------------------------
xm4a00 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; top unit, 0.5 uA, vdsat 0.16 V for low noise, the biasgen vbp diode's geometry
xm4a01 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a02 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a03 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a04 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a05 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a06 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a07 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a08 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a09 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a10 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a11 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a12 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a13 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a14 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4a15 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b00 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b01 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b02 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b03 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b04 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b05 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b06 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b07 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b08 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b09 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b10 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b11 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b12 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b13 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b14 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm4b15 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; as xm4a00
xm5a outn vbpc fa vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58  ; pmos cascode, 2.5 uA, short for the fold-node pole, five times the biasgen replica
xm5b outp vbpc fb vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58  ; matched to xm5a
xm3a outn vbnc ba vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; nmos cascode, 2.5 uA, five times the biasgen replica
xm3b outp vbnc bb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; matched to xm3a
xm2a0 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bottom unit, 0.5 uA, vdsat 0.15 V against thermal and flicker noise, the biasgen vbcm diode's geometry
xm2a1 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2a2 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2a3 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2a4 ba cmfb da vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2b0 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2b1 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2b2 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2b3 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0
xm2b4 bb cmfb db vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xm2a0

* The kit's nfet_01v8 has a noise gamma near 2.2, so bare bottom units would be
* the largest noise source. Three resistors in series under each side's
* bottom units drop 62 mV and cut their noise to that of a degenerated
* source.
xrda0 da da1 vss sky130_fd_pr__res_high_po_0p35 l=7.5   ; degeneration, a third of 24.8 kohm nominal
xrda1 da1 da2 vss sky130_fd_pr__res_high_po_0p35 l=7.5   ; as xrda0
xrda2 da2 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5   ; as xrda0
xrdb0 db db1 vss sky130_fd_pr__res_high_po_0p35 l=7.5   ; matched to xrda0
xrdb1 db1 db2 vss sky130_fd_pr__res_high_po_0p35 l=7.5   ; matched to xrda1
xrdb2 db2 vss vss sky130_fd_pr__res_high_po_0p35 l=7.5   ; matched to xrda2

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
