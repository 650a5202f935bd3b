* supply.sp              supply current after trim, zero input
.include cells/bonas.spice
.include benches/fixture.inc

vsp srcp vcmsrc 0
vsn srcn vcmsrc 0

.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

.control
tran 5n 40.3u 0 20n
meas tran supply avg i(vdd) from=30.25u to=40.25u
let idd_ua = -supply / 1u
print idd_ua
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
