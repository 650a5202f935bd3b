BONAS clkgen timing and supply current
* ============================================================================
* clkgen.sp  clkgen non-overlap, early phases, skew and current
* ============================================================================

.include cells/tgate.spice
.include cells/clkgen.spice

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vdd    vdd  0    {vdd}
vcm    cm   0    {vdd/2}
vclk   src  0    pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk   src  clk  1k

xdut clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 clkgen

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
xlph10  cm  cm  ph1   ph1b   vdd 0 tgate
xlph11  cm  cm  ph1   ph1b   vdd 0 tgate
xlph12  cm  cm  ph1   ph1b   vdd 0 tgate
xlph13  cm  cm  ph1   ph1b   vdd 0 tgate
xlph14  cm  cm  ph1   ph1b   vdd 0 tgate
xlph15  cm  cm  ph1   ph1b   vdd 0 tgate
xlph16  cm  cm  ph1   ph1b   vdd 0 tgate
xlph17  cm  cm  ph1   ph1b   vdd 0 tgate
xlph18  cm  cm  ph1   ph1b   vdd 0 tgate
xlph19  cm  cm  ph1   ph1b   vdd 0 tgate

xlph1e0 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e1 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e2 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e3 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e4 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e5 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e6 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e7 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e8 cm  cm  ph1e  ph1eb  vdd 0 tgate
xlph1e9 cm  cm  ph1e  ph1eb  vdd 0 tgate

xlph20  cm  cm  ph2   ph2b   vdd 0 tgate
xlph21  cm  cm  ph2   ph2b   vdd 0 tgate
xlph22  cm  cm  ph2   ph2b   vdd 0 tgate
xlph23  cm  cm  ph2   ph2b   vdd 0 tgate
xlph24  cm  cm  ph2   ph2b   vdd 0 tgate
xlph25  cm  cm  ph2   ph2b   vdd 0 tgate
xlph26  cm  cm  ph2   ph2b   vdd 0 tgate
xlph27  cm  cm  ph2   ph2b   vdd 0 tgate
xlph28  cm  cm  ph2   ph2b   vdd 0 tgate
xlph29  cm  cm  ph2   ph2b   vdd 0 tgate

xlph2e0 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e1 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e2 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e3 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e4 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e5 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e6 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e7 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e8 cm  cm  ph2e  ph2eb  vdd 0 tgate
xlph2e9 cm  cm  ph2e  ph2eb  vdd 0 tgate

cwph1    ph1    0  10f
cwph1b   ph1b   0  10f
cwph1e   ph1e   0  10f
cwph1eb  ph1eb  0  10f
cwph2    ph2    0  10f
cwph2b   ph2b   0  10f
cwph2e   ph2e   0  10f
cwph2eb  ph2eb  0  10f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
set failed = 0

tran 0.1n 3.1u

* Edges are taken on the cycle that starts with the clock rise at 2 us.
* Phase 2 is high going into that cycle and phase 1 is low, so the first
* crossing of each kind after 2 us belongs to the same cycle.
let vmid = v(vdd)[0] / 2
let tcycle = 2u

* edge times, preset so that a failed measurement stays detectable
let t1r = -1
let t1f = -1
let t1br = -1
let t1bf = -1
let t1er = -1
let t1ef = -1
let t1ebr = -1
let t1ebf = -1
let t2r = -1
let t2f = -1
let t2br = -1
let t2bf = -1
let t2er = -1
let t2ef = -1
let t2ebr = -1
let t2ebf = -1
let iavg = 1

meas tran t1r   when v(ph1)=$&vmid   rise=1 td=$&tcycle
meas tran t1f   when v(ph1)=$&vmid   fall=1 td=$&tcycle
meas tran t1br  when v(ph1b)=$&vmid  rise=1 td=$&tcycle
meas tran t1bf  when v(ph1b)=$&vmid  fall=1 td=$&tcycle
meas tran t1er  when v(ph1e)=$&vmid  rise=1 td=$&tcycle
meas tran t1ef  when v(ph1e)=$&vmid  fall=1 td=$&tcycle
meas tran t1ebr when v(ph1eb)=$&vmid rise=1 td=$&tcycle
meas tran t1ebf when v(ph1eb)=$&vmid fall=1 td=$&tcycle
meas tran t2r   when v(ph2)=$&vmid   rise=1 td=$&tcycle
meas tran t2f   when v(ph2)=$&vmid   fall=1 td=$&tcycle
meas tran t2br  when v(ph2b)=$&vmid  rise=1 td=$&tcycle
meas tran t2bf  when v(ph2b)=$&vmid  fall=1 td=$&tcycle
meas tran t2er  when v(ph2e)=$&vmid  rise=1 td=$&tcycle
meas tran t2ef  when v(ph2e)=$&vmid  fall=1 td=$&tcycle
meas tran t2ebr when v(ph2eb)=$&vmid rise=1 td=$&tcycle
meas tran t2ebf when v(ph2eb)=$&vmid fall=1 td=$&tcycle
meas tran iavg  avg i(vdd) from=1u to=3u

* non-overlap, phase 1 fall to phase 2 early rise and the reverse
if (t1f gt tcycle) * (t2er gt tcycle) * (t2f gt tcycle) * (t1er gt tcycle)
  let gaps = vector(2)
  let gaps[0] = t2er - t1f
  let gaps[1] = t1er - t2f
  let nonoverlap_min_ns = vecmin(gaps) / 1n
  let nonoverlap_max_ns = vecmax(gaps) / 1n
  print nonoverlap_min_ns
  print nonoverlap_max_ns
else
  echo "error: non-overlap edges not found"
  set failed = 1
end

* early phase lead at the falling edge
if (t1f gt tcycle) * (t1ef gt tcycle) * (t2f gt tcycle) * (t2ef gt tcycle)
  let leads = vector(2)
  let leads[0] = t1f - t1ef
  let leads[1] = t2f - t2ef
  let early_min_ns = vecmin(leads) / 1n
  let early_max_ns = vecmax(leads) / 1n
  print early_min_ns
  print early_max_ns
else
  echo "error: early phase edges not found"
  set failed = 1
end

* complement misalignment, both edges of all four pairs
let found = (t1r gt tcycle) * (t1f gt tcycle) * (t1br gt tcycle) * (t1bf gt tcycle)
let found = found * (t1er gt tcycle) * (t1ef gt tcycle) * (t1ebr gt tcycle) * (t1ebf gt tcycle)
let found = found * (t2r gt tcycle) * (t2f gt tcycle) * (t2br gt tcycle) * (t2bf gt tcycle)
let found = found * (t2er gt tcycle) * (t2ef gt tcycle) * (t2ebr gt tcycle) * (t2ebf gt tcycle)
if found
  let skews = vector(8)
  let skews[0] = t1bf - t1r
  let skews[1] = t1br - t1f
  let skews[2] = t1ebf - t1er
  let skews[3] = t1ebr - t1ef
  let skews[4] = t2bf - t2r
  let skews[5] = t2br - t2f
  let skews[6] = t2ebf - t2er
  let skews[7] = t2ebr - t2ef
  let skew_max_ns = vecmax(abs(skews)) / 1n
  print skew_max_ns
else
  echo "error: complement edges not found"
  set failed = 1
end

* supply current over two whole cycles after start-up
if abs(iavg) lt 1
  let iclk_ua = -iavg / 1u
  print iclk_ua
else
  echo "error: supply current not measured"
  set failed = 1
end

rusage totiter equations
shell tclsh $ROOT/benches/cpu.tcl
if $failed = 1
  quit 1
end
quit 0
.endc

.end
