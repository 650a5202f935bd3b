* The cells of bench step
* ota, extracted by Magic
.subckt carray c1t c1b c2t c2b c3t c3b vss
xc1_00 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xc1_01 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xc2_00 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xc2_01 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xc2_02 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xc3_00 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
.ends
