* settle.sp              per-phase settling at tight tolerance
.include cells/bonas.spice
.include benches/fixture.inc

* the step bench's stimulus, moved to 24.7 us
vsp srcp vcmsrc pwl(0 {-0.2*live} 24.7u {-0.2*live} 24.702u {0.2*live})
vsn srcn vcmsrc pwl(0 {0.2*live} 24.7u {0.2*live} 24.702u {-0.2*live})

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

* Tight tolerance, because the last counted phase has a band of about
* 90 uV and default tolerances accept node errors near 1 mV.
.control
alterparam vod0 = -0.8
rusage totiter equations
reset
option reltol=1e-6 vntol=1e-8 abstol=1e-14
tran 1n 31.2u 0 1n
let vod = v(outp) - v(outn)
wrdata settle.dat vod v(xdut.ph2) v(xdut.ph2e)
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
