* step.sp                full-scale step, gain and corner
.include cells/bonas.spice
.include benches/fixture.inc

* -0.4 V to +0.4 V differential, during ph2 so that one ph1 samples it whole
vsp srcp vcmsrc pwl(0 {-0.2*live} 20.7u {-0.2*live} 20.702u {0.2*live})
vsn srcn vcmsrc pwl(0 {0.2*live} 20.7u {0.2*live} 20.702u {-0.2*live})

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

.control
alterparam vod0 = -0.8
rusage totiter equations
reset
tran 5n 60u 0 20n
let vod = v(outp) - v(outn)
wrdata step.dat vod
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
