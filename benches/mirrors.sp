* mirrors.sp             bias mirrors with the trim code held from test
.include cells/biasgen.spice
.include cells/ota.spice

* --------------------------------------------------------------------------
* Bias generator and OTA at DC, code 6, nominal reference
* --------------------------------------------------------------------------
* Inputs and outputs sit at vcm and the CMFB node at the CMFB reference,
* so the tail node lies where the filter holds it.
.param code=6 supply={vdd}
vdd  vdd 0 {supply}
vcm  vcm 0 {supply/2}
iref 0 iref 2u
vt0  t0 0 {supply*(code-2*floor(code/2))}
vt1  t1 0 {supply*(floor(code/2)-2*floor(code/4))}
vt2  t2 0 {supply*(floor(code/4)-2*floor(code/8))}
vt3  t3 0 {supply*floor(code/8)}
vph1  ph1  0 0
vph1b ph1b 0 {supply}
vph2  ph2  0 {supply}
vph2b ph2b 0 0

xbias iref t3 t2 t1 t0 vbp vbpc vbnc vbn vbcm vcm vdd 0 biasgen
vop  outp 0 {supply/2}
von  outn 0 {supply/2}
vtail tail 0 0
xota vcm vcm outp outn outp outn vbcm tail vbp vbpc vbnc vbn vbcm vcm
+ ph1 ph1b ph2 ph2b vdd 0 ota

* --------------------------------------------------------------------------
* Test condition, then the corner
* --------------------------------------------------------------------------
.control
set num_threads=1
alterparam supply = 1.8
rusage totiter equations
reset
option temp = 27
op
let reading = 1e6 * i(vtail)
set tail_test = "$&reading"
let reading = 1e3 * (v(xbias.dn) - v(xbias.dr))
set dn_test = "$&reading"

alterparam supply = {vdd}
rusage totiter equations
reset
op
let tail_test_ua = $tail_test
let tail_ua = 1e6 * i(vtail)
let tail_drift_pct = 100 * (tail_ua / tail_test_ua - 1)
let dn_test_mv = $dn_test

* drain voltages of each mirror's output against its diode
let dr_v = v(xbias.dr)
let dn_mv = 1e3 * (v(xbias.dn) - v(xbias.dr))
let vbpc_v = v(vbpc)
let tailnode_v = v(xota.tailn)
let tn_mv = 1e3 * (v(xbias.tn) - v(xota.tailn))
print tail_test_ua tail_ua tail_drift_pct
print dr_v dn_test_mv dn_mv vbpc_v tailnode_v tn_mv
.endc

.end
