* response.sp            gain and phase at one frequency on transistors
.include cells/bonas.spice
.include benches/fixture.inc

* 0.8 Vpp differential at fin, which --at fin=F sets in Hz
.param fin=10k
vsp srcp vcmsrc sin(0 {0.2*live} {fin})
vsn srcn vcmsrc sin(0 {-0.2*live} {fin})

* 30 cycles of settling, then whole periods covering 100 samples or more
.csparam tstop={30u + ceil(100u*fin - 1e-6)/fin}

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

.control
tran 5n $&tstop 0 20n
let vod = v(outp) - v(outn)
wrdata response.dat vod
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
