* ==========================================================================
* fixture.inc            filter under test with its bench surroundings
* ==========================================================================

* The sources run from supply, which the production trim moves to its test
* condition and back to the run's vdd.
.param supply={vdd}
.param code=6 cmfb0=0.6 live=1 vod0=0 icon=1 iref_ua=2 vramp=0 clkon=1 clklevel=0 cmfbhigh=0

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
vdd  vdd 0 pwl(0 {supply*(1-vramp)} 10u {supply})
vcm  vcmsrc 0 pwl(0 {supply*(1-vramp)/2} 10u {supply/2})
rcm  vcmsrc vcm 1k
ccm  vcm 0 10p
iref 0 iref {iref_ua*1u}

* --------------------------------------------------------------------------
* Trim code and clock
* --------------------------------------------------------------------------
vt0 t0s 0 {supply*(code-2*floor(code/2))}
vt1 t1s 0 {supply*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {supply*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {supply*floor(code/8)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k

* clk starts high, so the operating point is taken in ph1 with C1 holding
* the input and C3 empty. It falls at 0.5 us past every whole microsecond,
* where ph1 ends and the output is valid.
* With clkon = 0 the clock holds at clklevel (0 holds ph2, 1 holds ph1).
vclk clks 0 pulse({supply*(clkon+(1-clkon)*clklevel)} {supply*(1-clkon)*clklevel} 0.5u 2n 2n 498n 1u)
rclk clks clk 1k

* --------------------------------------------------------------------------
* Input through the source resistance, converter load
* --------------------------------------------------------------------------
rsp srcp inp 10k
rsn srcn inn 10k
cloadp outp 0 1p
cloadn outn 0 1p

xdut vdd 0 inp inn outp outn vcm iref clk t3 t2 t1 t0 bonas

* --------------------------------------------------------------------------
* Start near the steady state
* --------------------------------------------------------------------------
* The CMFB node has no DC path, so it is started at the CMFB reference
* that the bench reads from an operating point first. A start from zero
* (icon = 0) with cmfbhigh = 1 begins with the CMFB node at the supply, so
* the bottom sources are fully on.
.ic v(outp)={icon*(supply/2+vod0/2)} v(outn)={icon*(supply/2-vod0/2)}
.ic v(xdut.sump)={icon*supply/2} v(xdut.sumn)={icon*supply/2} v(xdut.cmfb)={icon*cmfb0+(1-icon)*cmfbhigh*supply}
