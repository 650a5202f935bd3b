* ============================================================================
* clkgen.spice  two-phase non-overlapping clock generator
* ============================================================================

.subckt clkgen clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
xin1n    clkb      clk       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, light load
xin1p    clkb      clk       vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail threshold
xin2n    clkbuf    clkb      vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives one latch input
xin2p    clkbuf    clkb      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail threshold
cwin     clkb      vss       2f                                                                                             $ wire estimate, route to the phase-1 latch
cwbuf    clkbuf    vss       2f                                                                                             $ wire estimate, route to the phase-2 latch

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------
* phase 1 request, held low until phase 2 has fallen
xlat1na  req1      clkb      vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, falling request is not timed
xlat1nb  req1      ph2       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, falling request is not timed
xlat1pa  latch1mid clkb      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series pair, three times the nmos for a fast request edge
xlat1pb  req1      ph2       latch1mid vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series pair, three times the nmos for a fast request edge
cwfb1    ph2       vss       3f                                                                                             $ wire estimate, feedback across the cell

* phase 2 request, held low until phase 1 has fallen
xlat2na  req2      clkbuf    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, falling request is not timed
xlat2nb  req2      ph1       vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, falling request is not timed
xlat2pa  latch2mid clkbuf    vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series pair, three times the nmos for a fast request edge
xlat2pb  req2      ph1       latch2mid vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ series pair, three times the nmos for a fast request edge
cwfb2    ph1       vss       3f                                                                                             $ wire estimate, feedback across the cell

* ----------------------------------------------------------------------------
* Phase 1 delay line
* ----------------------------------------------------------------------------
* Each timed interval is a gate-oxide load discharged through a poly resistor
* and sensed by a mid-rail inverter, so it lasts about RC ln 2 at any supply.
* A long nmos in place of the resistor ran 2.6 times as fast at ff, 1.98 V and
* -40 C as at ss, 1.62 V and 85 C, wider than the early-phase window allows.
* The non-overlap resistor is split around its switch. With all of it above
* the switch, the operating point of the whole filter did not converge at
* ff, 1.98 V, -40 C with high R and C.

* non-overlap delay
xdl1ar   ramp1a    tail1a    vss            sky130_fd_pr__res_high_po_0p35 l=50                               $ upper half, about 51 kohm, sets the non-overlap time with the load
xdl1an   tail1a    req1      mid1a     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, about 3 % of the resistor
xdl1as   mid1a     vss       vss            sky130_fd_pr__res_high_po_0p35 l=50                               $ lower half, same as xdl1ar
xdl1ap   ramp1a    req1      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset, only the rising request is delayed
xdl1ac   vss       ramp1a    vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=5    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ gate-oxide load, about 85 fF, stays inverted above the trip point
xdl1ra   early1    ramp1a    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, light load on the ramp
xdl1qa   early1    ramp1a    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail trip point

* early-to-late delay
xdl1in   early1b   early1    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xdl1ip   early1b   early1    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xdl1bn   tail1b    early1b   vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, under 10 % of the resistor
xdl1br   ramp1b    tail1b    vss            sky130_fd_pr__res_high_po_0p35 l=44                               $ about 45 kohm, sets the early-phase lead with the load
xdl1bp   ramp1b    early1b   vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset, only the falling early tap is delayed
xdl1bc   vss       ramp1b    vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=5    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ same load as the non-overlap ramp, so both times track
xdl1rb   late1b    ramp1b    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, light load on the ramp
xdl1qb   late1b    ramp1b    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail trip point
xdl1ln   late1     late1b    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, two gate loads
xdl1lp   late1     late1b    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* ----------------------------------------------------------------------------
* Phase 1 outputs
* ----------------------------------------------------------------------------
* early phase, rises with the late tap and falls with the early tap
xg1ea    pre1e     late1     stack1e   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the minimum
xg1eb    stack1e   early1    vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the minimum
xg1ec    pre1e     early1    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-up, matches the stack
xg1ed    pre1e     late1     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-up, matches the stack
* main phase, same gate with one input tied high so both phases rise together
xg1ma    pre1      late1     stack1    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the early-phase gate
xg1mb    stack1    vdd       vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the early-phase gate
xg1mc    pre1      late1     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the early-phase gate
xg1md    pre1      vdd       vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input tied high, matches the early-phase gate load
* complements
xc1en    pre1eb    pre1e     vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, one driver load
xc1ep    pre1eb    pre1e     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xc1n     pre1b     pre1      vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, one driver load
xc1p     pre1b     pre1      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
* drivers
xd1en    ph1e      pre1e     vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge under 0.5 ns into ten switch nmos gates
xd1ep    ph1e      pre1e     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos
xd1ebn   ph1eb     pre1eb    vss       vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos-side driver for the larger pmos gates
xd1ebp   ph1eb     pre1eb    vdd       vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  $ twice the nmos
xd1n     ph1       pre1      vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge under 0.5 ns into ten switch nmos gates
xd1p     ph1       pre1      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos
xd1bn    ph1b      pre1b     vss       vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos-side driver for the larger pmos gates
xd1bp    ph1b      pre1b     vdd       vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  $ twice the nmos

* ----------------------------------------------------------------------------
* Phase 2 delay line
* ----------------------------------------------------------------------------
* non-overlap delay
xdl2ar   ramp2a    tail2a    vss            sky130_fd_pr__res_high_po_0p35 l=50                               $ upper half, about 51 kohm, sets the non-overlap time with the load
xdl2an   tail2a    req2      mid2a     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, about 3 % of the resistor
xdl2as   mid2a     vss       vss            sky130_fd_pr__res_high_po_0p35 l=50                               $ lower half, same as xdl2ar
xdl2ap   ramp2a    req2      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset, only the rising request is delayed
xdl2ac   vss       ramp2a    vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=5    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ gate-oxide load, about 85 fF, stays inverted above the trip point
xdl2ra   early2    ramp2a    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, light load on the ramp
xdl2qa   early2    ramp2a    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail trip point

* early-to-late delay
xdl2in   early2b   early2    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xdl2ip   early2b   early2    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xdl2bn   tail2b    early2b   vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, under 10 % of the resistor
xdl2br   ramp2b    tail2b    vss            sky130_fd_pr__res_high_po_0p35 l=44                               $ about 45 kohm, sets the early-phase lead with the load
xdl2bp   ramp2b    early2b   vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset, only the falling early tap is delayed
xdl2bc   vss       ramp2b    vss       vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=5    ad=0.58   as=0.58   pd=4.58 ps=4.58 $ same load as the non-overlap ramp, so both times track
xdl2rb   late2b    ramp2b    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, light load on the ramp
xdl2qb   late2b    ramp2b    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for a mid-rail trip point
xdl2ln   late2     late2b    vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, two gate loads
xdl2lp   late2     late2b    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* ----------------------------------------------------------------------------
* Phase 2 outputs
* ----------------------------------------------------------------------------
* early phase, rises with the late tap and falls with the early tap
xg2ea    pre2e     late2     stack2e   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the minimum
xg2eb    stack2e   early2    vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice the minimum
xg2ec    pre2e     early2    vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-up, matches the stack
xg2ed    pre2e     late2     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-up, matches the stack
* main phase, same gate with one input tied high so both phases rise together
xg2ma    pre2      late2     stack2    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the early-phase gate
xg2mb    stack2    vdd       vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the early-phase gate
xg2mc    pre2      late2     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the early-phase gate
xg2md    pre2      vdd       vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input tied high, matches the early-phase gate load
* complements
xc2en    pre2eb    pre2e     vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, one driver load
xc2ep    pre2eb    pre2e     vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xc2n     pre2b     pre2      vss       vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, one driver load
xc2p     pre2b     pre2      vdd       vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
* drivers
xd2en    ph2e      pre2e     vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge under 0.5 ns into ten switch nmos gates
xd2ep    ph2e      pre2e     vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos
xd2ebn   ph2eb     pre2eb    vss       vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos-side driver for the larger pmos gates
xd2ebp   ph2eb     pre2eb    vdd       vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  $ twice the nmos
xd2n     ph2       pre2      vss       vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge under 0.5 ns into ten switch nmos gates
xd2p     ph2       pre2      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos
xd2bn    ph2b      pre2b     vss       vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos-side driver for the larger pmos gates
xd2bp    ph2b      pre2b     vdd       vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  $ twice the nmos

.ends clkgen
