* deadstart.sp           trim readings from a dead CMFB start
.include cells/bonas.spice
.include benches/fixture.inc

vsp srcp vcmsrc 0
vsn srcn vcmsrc 0

* Reference code from the steady start of every other bench
.control
set projroot = "$ROOT"
.endc
.include benches/trim.ctl

* The CMFB node starts at 0 V, so the bottom sources are off and the
* outputs run to vdd. The production reading, at the test condition of
* trim.ctl, waits 40 cycles with the clock running, then averages two
* whole cycles.
.control
alterparam supply = $trim_supply
alterparam cmfb0 = 0
alterparam code = 0
rusage totiter equations
reset
option temp = $trim_temp
tran 5n 42.3u 0 20n
meas tran dead_i0 avg i(vdd) from=40.25u to=42.25u
let dead_reading = -dead_i0
set dead_idd0 = "$&dead_reading"
alterparam code = 15
rusage totiter equations
reset
option temp = $trim_temp
tran 5n 42.3u 0 20n
meas tran dead_i15 avg i(vdd) from=40.25u to=42.25u
let dead_reading = -dead_i15
set dead_idd15 = "$&dead_reading"
set dead_code = `tclsh $projroot/trim/trim.tcl $dead_idd0 $dead_idd15`
let code_shift = abs($dead_code - $trim_code)
print code_shift
rusage totiter equations
shell tclsh $projroot/benches/cpu.tcl
.endc

.end
