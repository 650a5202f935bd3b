* ==========================================================================
* trim.ctl               production trim ahead of every bench
* ==========================================================================
* Reads the supply current at codes 0 and 15 at the test condition, with
* the clock running and zero input, sets the code that trim/trim.tcl
* returns, and leaves the circuit reset at the run's own supply and
* temperature with that code held and the input on. The readings start
* from a settled CMFB node; the dead-start bench covers a dead one. The
* including deck sets projroot first. A reset zeroes ngspice's counters,
* so the work since the last one (iterations and circuit equations) is
* printed before each, as every bench does; tools/work.tcl sums them.
*
* The operating points that read the CMFB reference go straight to gmin
* stepping (noopiter, which the next reset clears). In a plain op the
* clock stands still and the integrator's and the CMFB's nodes float, so
* from a reset's zero start ngspice's first Newton attempt fails and its
* dynamic gmin stepping often does too. vbcm is a node of the bias
* generator, which these nodes do not load, so it comes out the same by
* either route.

.control
set num_threads=1

* test condition
set trim_supply = 1.8
set trim_temp = 27

alterparam live = 0
alterparam vod0 = 0
alterparam icon = 1
alterparam supply = $trim_supply

* code 0
* A reset returns the temperature to the run's own, so the test
* temperature is set again after each one.
alterparam code = 0
rusage totiter equations
reset
option temp = $trim_temp
option noopiter
op
let trim_vbcm = v(xdut.vbcm)
alterparam cmfb0 = $&trim_vbcm
rusage totiter equations
reset
option temp = $trim_temp
tran 2n 3.3u 0 10n
meas tran trim_i0 avg i(vdd) from=2.25u to=3.25u
let trim_reading = -trim_i0
set trim_idd0 = "$&trim_reading"

* code 15
alterparam code = 15
rusage totiter equations
reset
option temp = $trim_temp
option noopiter
op
let trim_vbcm = v(xdut.vbcm)
alterparam cmfb0 = $&trim_vbcm
rusage totiter equations
reset
option temp = $trim_temp
tran 2n 3.3u 0 10n
meas tran trim_i15 avg i(vdd) from=2.25u to=3.25u
let trim_reading = -trim_i15
set trim_idd15 = "$&trim_reading"

* Each window is one whole cycle, starting and ending mid-phase, away from
* the clock edges, whose switch charge would otherwise land in one reading
* and not the other.
set trim_code = `tclsh $projroot/trim/trim.tcl $trim_idd0 $trim_idd15`
echo "trim code $trim_code from idd0 $trim_idd0 idd15 $trim_idd15"

* code held at the run's supply and temperature
alterparam code = $trim_code
alterparam supply = {vdd}
rusage totiter equations
reset
option noopiter
op
let trim_vbcm = v(xdut.vbcm)
alterparam cmfb0 = $&trim_vbcm
alterparam live = 1
rusage totiter equations
reset
.endc
