* startup.sp             supply ramp to a settled output
.include cells/bonas.spice
.include benches/fixture.inc

vsp srcp vcmsrc 0
vsn srcn vcmsrc 0

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

* every node from zero under a 10 us supply ramp, clock running
.control
alterparam vramp = 1
alterparam icon = 0
rusage totiter equations
reset
tran 5n 110u 0 20n uic
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata startup.dat vod vocm
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
