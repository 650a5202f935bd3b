* thd.sp                 harmonic distortion at 10 kHz, whole filter on transistors
.include cells/bonas.spice
.include benches/fixture.inc

* 0.8 Vpp differential at 10 kHz
vsp srcp vcmsrc sin(0 {0.2*live} 10k)
vsn srcn vcmsrc sin(0 {-0.2*live} 10k)

* A breakpoint at every sample instant, 5 ns before the clock falls, so the
* held output is read from a solved point rather than interpolated.
vmark mark 0 pulse(0 1 495n 1n 1n 498n 1u)

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

* 30 cycles of settling, then 4 periods of 100 samples
* Tight tolerance, because at the default one the held samples moved by up
* to 107 uV and the THD read 5 dB low. With reltol 1e-5 they stayed within
* 2.3 uV of a run at 1e-6, and a 5 ns step limit did no better. Both are
* far below the 65 uV third harmonic.
.control
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 2n 430u 0 10n
let vod = v(outp) - v(outn)
wrdata thd.dat vod
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
