* ==========================================================================
* biasgen.spice          reference mirror, trim DAC and OTA biases
* ==========================================================================
* The DAC sinks iref (20 + code)/26 from the vbp diode, and every branch
* that draws from vdd is mirrored from that diode, so the whole supply
* current of the filter but the clock scales with the code. DAC units are
* 2 um by 16 um, in moderate inversion at 77 nA, so that the switched bits
* track the fixed part within 1.5 % (3 sigma), and every ratio is made of
* repeated instances.

.subckt biasgen iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn vbcm vdd vss

* --------------------------------------------------------------------------
* Reference and trim DAC
* --------------------------------------------------------------------------
* reference diode, 26 units
xmr00 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; dac unit, 77 nA
xmr01 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr02 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr03 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr04 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr05 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr06 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr07 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr08 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr09 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr10 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr11 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr12 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr13 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr14 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr15 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr16 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr17 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr18 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr19 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr20 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr21 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr22 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr23 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr24 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmr25 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
* fixed part, 20 units
xmf00 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf01 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf02 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf03 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf04 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf05 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf06 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf07 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf08 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf09 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf10 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf11 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf12 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf13 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf14 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf15 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf16 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf17 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf18 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmf19 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
* bit 0, 1 unit
xmb0_0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xms0 vbp trim0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch
* bit 1, 2 units
xmb1_0 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb1_1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xms1 vbp trim1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch
* bit 2, 4 units
xmb2_0 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb2_1 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb2_2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb2_3 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xms2 vbp trim2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch
* bit 3, 8 units
xmb3_0 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_1 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_2 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_4 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_5 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_6 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xmb3_7 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmr00
xms3 vbp trim3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bit switch

* --------------------------------------------------------------------------
* Mirrors from the DAC output
* --------------------------------------------------------------------------
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6         ; 2 uA diode, the OTA top unit
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6         ; 2 uA to the tail diode
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6          ; tail diode, the OTA tail unit, 48 um2 for 1 % matching
xmp2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; 0.5 uA
xmn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=9 ad=0.16 as=0.16 pd=1.68 ps=1.68    ; weak diode, puts the bottom node at 0.26 V (ss_hot), splitting the low-end room between the nmos cascode and the degenerated bottom unit
xmn3 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58     ; about 0.5 uA
xmp3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; weak diode, leaves the top units 50 mV above vdsat
xmp4 vbcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6        ; top unit, 2 uA into two bottom units
xmn4a vbcm vbcm dcm vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; OTA bottom unit at its 1 uA, CMFB reference
xmn4b vbcm vbcm dcm vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as xmn4a
xrc0 dcm dc1 vss sky130_fd_pr__res_high_po_0p35 l=9     ; the OTA's degeneration resistor, three in series at a third of its current
xrc1 dc1 dc2 vss sky130_fd_pr__res_high_po_0p35 l=9     ; as xrc0
xrc2 dc2 vss vss sky130_fd_pr__res_high_po_0p35 l=9     ; as xrc0

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwvbp vbp vss 10f       ; estimate, runs to the OTA
cwvbn vbn vss 10f       ; estimate
cwpc vbpc vss 10f       ; estimate
cwnc vbnc vss 10f       ; estimate
cwcm vbcm vss 10f       ; estimate

.ends biasgen
