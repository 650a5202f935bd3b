* function.sp            gain at 10 kHz, whole filter on transistors
.include cells/bonas.spice
.include benches/fixture.inc

* 0.8 Vpp differential at 10 kHz
vsp srcp vcmsrc sin(0 {0.2*live} 10k)
vsn srcn vcmsrc sin(0 {-0.2*live} 10k)

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

.control
tran 5n 130u 0 20n
let vod = v(outp) - v(outn)
wrdata function.dat vod
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
