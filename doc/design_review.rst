=============
Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and worked concrete cases through it by reading
and arithmetic. The plan was then corrected. A later change of the
production trim was reviewed the same way. Each finding below keeps its
failing case, its severity, the fix and the test or run that covers it.
A run named as covering a finding exists in this project, and where it is
still on the pending list this is said.

1 Findings on the plan
======================

The first review produced eleven findings. R1 to R5 are serious, because a
limit would have been missed or a check would have passed falsely.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C3/C2 = 0.31 as a damper gives a step-derived corner of 43 kHz,
       outside 45 to 55 kHz at every corner.
     - serious
     - C3/C2 = 10/27 and C1/C3 = 20/10 unit MIM capacitors.
     - ``tests/design`` recovers 6.02 dB and 50.1 kHz from the unit
       counts; the step bench's ``f3db_khz``.
   * - R2
     - Held-phase benches with very high-value ties sit on a saturated
       OTA, because junction gmin outweighs the ties.
     - serious
     - Noiseless 1 Gohm resistors close the DC loops, and the bench fails
       unless the held operating point matches the clocked output within
       5 mV common mode and 1 mV differential.
     - ``benches/held.tcl``, used by the loop bench (ph2) and the noise
       bench (ph1 and ph2), which print ``op_cm_error_mv`` and
       ``op_dm_error_mv``.
   * - R3
     - Tian probes at the outputs of a drawn OTA see no common-mode loop,
       and an extracted OTA hides its tail current.
     - serious
     - The ota cell has separate drain, sense, cmfb and tail pins, joined
       in bonas. Loop and trim benches rebuild bonas with one instance's
       pins renamed.
     - The loop bench (``pm_cm_deg``), the trim bench and
       ``tests/benches/rewire.test``. LVS of the drawn OTA is pending.
   * - R4
     - A 90 uV settling band lies below ngspice's default node error, so
       the figure would be decided by numerical error.
     - serious
     - A separate settle bench at reltol 1e-6, vntol 1e-8 and a 1 ns step,
       which fails if a steady phase wanders by over a tenth of the
       finest band.
     - The settle bench (``settle_ns``, ``wander_uv``, ``band_uv``).
   * - R5
     - Full start-up ahead of every transient needs 270 to 500
       CPU-minutes.
     - serious
     - Benches start from .ic near the steady state, run lengths are
       bounded, and the whole run's work, in ngspice iterations times
       circuit equations, is held to a limit (``make work``).
     - The CI log, recorded in the README.
   * - R6
     - A noise estimate from ph2 alone misses the wider ph1 noise band.
     - minor
     - Two .noise runs, ph1 held and ph2 held, combined by the charge
       transfer.
     - The noise bench prints ``vn_ota_ph1_uv`` and ``vn_ota_ph2_uv``.
   * - R7
     - Flicker noise reaches the output with the in-band gain
       1 + C1/C3 = 3, and its integral diverges at 0 Hz.
     - minor
     - Flicker is weighted by that gain under the filter's pole from 1 Hz,
       and only the OTA devices' contributions are taken.
     - The noise bench (``vn_flicker_uv``) and
       ``tests/measure/noise.test``.
   * - R8
     - 5.2 um MIM units load the OTA 20 % more at ss than assumed.
     - minor
     - 5.1 um units, OTA sized at ss_hot high cap, noise at low cap.
     - ``cells/carray.tcl``; step, settle and noise benches at every
       corner (pending beyond tt).
   * - R9
     - Half a step of the old trim law is 2.2 % at 1.2 times the
       reference, and the top code leaves 3 % headroom at 0.8 times.
     - minor
     - Gain (20 + code)/26, code 6 nominal.
     - The trim bench prints the code at each reference current.
   * - R10
     - The supply budget assumed more OTA current than settling needs.
     - minor
     - Folded branches sized from the slewing share (top units no fewer
       than tail units). The flow's least-current point draws 24 uA in the
       OTA, above the 20 uA budget (design notes, section 6).
     - ``supply.idd_ua`` at tt and the sizing script's printout.
   * - R11
     - Each ph2 starts with the C3 reset kick, so the settling ratio grows
       from 1,100 to 3,000 phase by phase.
     - minor
     - Budget 8 tau plus slewing, at most 330 ns.
     - The settle bench reports the worst counted phase.

2 Findings on the clocked production trim
=========================================

The trim was changed to read the supply current at codes 0 and 15 with the
clock running (section 3 below gives the case that forced it). A fresh
review of the changed plan found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The difference sees only the 15 switched DAC units, while the 20
       fixed units carry most of the trimmed current, so their mismatch
       is no longer trimmed out (about 3.5 %, 3 sigma, with small units).
     - serious
     - DAC and reference units of 2 um by 16 um, every ratio built from
       repeated instances.
     - The trim bench over 20 seeds (pending beyond tt).
   * - T2
     - Clipping turns a swapped, stuck or dead-bit reading into a code
       that looks valid.
     - serious
     - ``trim/trim.tcl`` refuses a difference outside 0.70 to 1.35 of its
       target, and the benches call that script rather than a copy of
       its law.
     - ``tests/trim/trim.test`` (swapped, equal, out of range, dead bit 3).
       A planted open DAC bit is pending.
   * - T3
     - Two clocked readings of 30 cycles ahead of every bench would cost
       several times the CPU budget.
     - minor
     - Readings start from .ic near the steady state and average two whole
       cycles after 2.25 us, so each takes 4.3 us of simulated time.
     - The work table in the README.
   * - T4
     - A reading window that starts on a clock edge carries switch charge
       into one reading and not the other.
     - minor
     - Windows run mid-phase to mid-phase over whole cycles.
     - ``benches/trim.ctl``.
   * - T5
     - At 1.2 times the reference and code 15 the tail leaves saturation at
       ss_cold by about 13 mV.
     - minor
     - None yet; the cost is under 0.5 % of tail current.
     - The trim bench at ss_cold (pending).

3 Cases from the second review of the plan
==========================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the clock held nothing refreshes the switched-capacitor CMFB.
       A die that powers up with cmfb low has its outputs at vdd and its
       PMOS sources out of saturation, so the held reading is low and the
       trim clips at code 15.
     - serious
     - The trim reads the supply current at codes 0 and 15 with the clock
       running and takes the code from the difference, after a 40-cycle
       wait on the tester.
     - The project row ``trim_dead_start`` (deadstart bench). The held
       reading itself read 29 to 30 % low in the CI run of commit
       4b3dd97, the last that took it (design notes, section 22).

4 Findings on the first landing
===============================

The first landing was read as a design review: the netlists, the benches,
the sign-off table of a whole CI run and the waveforms of the step, settle
and function benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Noise 246.6 uV at ff_hot against 250 uV. The hold-phase OTA part is
       175 uV, and the bottom sources (nfet_01v8, gamma near 2.3) give
       more of it than the input pair.
     - serious
     - Each side's bottom units are degenerated by one res_high_po_0p35
       resistor of 9.9 kohm, with a matched CMFB reference (design notes,
       section 8).
     - The noise row on the extracted OTA, which prints each part.
   * - N2
     - The noise bench took the OTA's devices by their names in
       cells/ota.spice, which the extraction renumbers.
     - serious
     - ``benches/amplifier.tcl`` selects them from the simulated netlist
       by their nets (section 5, P3).
     - ``tests/benches/amplifier.test`` and the noise row on the
       extracted OTA.
   * - N3
     - The clock windows fail at ff, 1.98 V, -40 C (non-overlap 4.30 ns,
       early lead 1.52 ns), a temperature that the clock rows never ran.
     - moderate
     - The delay ramps discharge through poly resistors, sensed by
       mid-rail inverters, and the four window rows run at -40 C and
       85 C at every corner.
     - The clock rows with ``at = {temp = [-40, 85]}`` and
       doc/crossings.rst.
   * - N4
     - The supply current after trim is 31.9 uA at tt, with 24 uA in the
       OTA and about 7 uA in the bias generator, against an intended
       20 uA.
     - minor
     - None yet. The limit of 40 uA is met, and the OTA current is the
       sizing flow's least that settles.
     - ``supply.idd_ua`` at tt.
   * - N5
     - The trimmed tail current at ss_cold runs 2 to 3 % low on average,
       because the DAC and tail units see less drain voltage than their
       diodes.
     - minor
     - None yet. The worst error is within the limit of 8 %.
     - The trim row over 20 seeds.

5 Findings on the layout and model plan
=======================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A fault aimed at the tail trim row reruns 80 runs, and a CPU table
       of the filter's bench folders alone leaves out the fault reruns and
       the OTA's own configuration.
     - serious
     - The circuit fault is aimed at the switch row (4 runs), and
       ``make work`` sums the work of every configuration and every
       fault rerun and holds it to its limit.
     - ``tools/work.tcl`` with ``tests/tools/work.test``, and the
       CI log.
   * - P2
     - Once the OTA's layout key is set, a patch to cells/ota.spice
       changes nothing that the filter simulates.
     - serious
     - The circuit fault patches cells/tgate.spice (the PMOS gate on en
       instead of enb).
     - The faults check of signoff/bonas.toml on ``switch_ron``.
   * - P3
     - The extracted OTA holds split fingers, dummies and CMFB switches of
       the input pair's model, so a count or width comparison fails a good
       layout or sums the switches.
     - serious
     - Devices are grouped by gate net, parallel devices merged, dummies
       with drain and source on one net dropped, switches left out, and
       the merged set must equal the schematic's within 1 %.
     - ``tests/benches/amplifier.test`` on cases with split devices,
       dummies and a missing device.
   * - P4
     - Temperature and supply can be crossed with ``--at``, but R and C
       belong to a corner.
     - moderate
     - crossings/bonas.toml includes signoff/bonas.toml and adds the
       corners ss_low_rc and ff_high_rc, outside the configurations that
       CI runs.
     - ``make crossings`` and doc/crossings.rst.
   * - P5
     - A layout fault without a build step leaves the clean layout in the
       fault's copy.
     - moderate
     - The layout fault has ``build = "make layout"``, and ``layout`` is a
       phony target.
     - The faults check of signoff/ota.toml on ``lvs``.

6 Findings on the degenerated bottom sources
============================================

The change of section 4, N1, was reviewed by one fresh reviewer who had
the specification and the changed plan only, and worked by reading and
arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With vbnc unchanged, the bottom node stays at 0.283 V at ss_hot, so
       at an output of 0.41 V the NMOS cascode keeps 26 mV above Vdsat and
       the bottom unit 63 mV. The stack total of 91 mV meets the 80 mV
       margin, but no single device does.
     - moderate
     - The vbnc diode is widened from 0.5 um to 0.55 um, which puts the
       node at 0.263 V and leaves about 45 mV to each device (design
       notes, section 9).
     - The DC gain and settling rows at the four corners, whose full-scale
       step reaches 0.41 V.
   * - D2
     - The resistor's corner values must include its temperature
       coefficient and the poly width shift of each transistor corner
       (11.26 kohm at ss_hot, 9.03 kohm at ff_hot, 12.0 kohm for ff
       transistors with high R at 85 C).
     - minor
     - The sizing flow takes 11.26 and 9.03 kohm, read from the kit's
       model at those corners. The ff transistors with high R are a
       crossing.
     - ``make size`` and doc/crossings.rst (ff_high_rc).
   * - D3
     - The body effect raises the degeneration loop gain to
       1 + (gm + gmb) R, and an error in the bottom current moves the
       output common mode by (1/gm + R) times that error.
     - minor
     - The sizing flow includes gmb in both the output conductance and
       the noise of a degenerated source.
     - ``tests/design/network.test``, and the held-phase benches, which
       fail when the output common mode is more than 5 mV from the
       clocked one.
   * - D4
     - The CMFB precharge and the cmfb start value move by the resistor
       drop, so fixed bench constants would fail the held-phase check.
     - minor
     - None needed. The held-phase closure and the trim procedure take
       vbcm from the circuit's own operating point.
     - ``op_cm_error_mv`` in the loop and noise benches.
   * - D5
     - The kit's poly resistor models have no flicker noise.
     - minor
     - Stated beside the noise figures.
     - The design notes, section 8.

7 Findings on the drawn OTA and the model
=========================================

The drawn OTA, the model and the benches of the second and third landings
were read as a design review, and single benches were rerun on copies.
Q1 to Q4 and Q9 and Q10 are mended in the design at about 20 uA. Q5 to Q8
concern the real-number model, which this design does not change, so they
stay open with that reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The noise bench at ff_hot read an ph1 operating-point error of
       -4.90 mV against its 5 mV abort, because the held closure set
       out_cm - cmfb = vcm - vbcm while clock lines couple into the CMFB
       nodes of the drawn OTA and move the clocked circuit off that
       relation.
     - serious
     - The loop and noise benches close the common mode at their own
       clocked run's out_cm - cmfb at the matching phase end. The OTA-alone
       and model benches have no clocked run and keep vcm - vbcm. In the
       layout each clock runs beside its complement over the CMFB.
     - ``tests/benches/held.test``; in the CI run of commit 81b740b the
       loop and noise benches' operating-point errors are at most 1.78 mV
       common mode and 0.008 mV differential at every corner on the
       extracted OTA (design notes, section 17).
   * - Q2
     - The settle bench ended a phase where ph2e falls through 90 % of the
       supply, inside the switch edge, so the switch charge was read as
       unsettled output (282.7 ns at ss_cold where the phase settles in
       261 ns).
     - serious
     - A phase ends where ph2e first leaves the rail (99 % of the supply).
     - ``tests/measure/settling.test`` (a glitch inside the closing edge,
       and clock edges that overshoot the rail) and the settling row,
       263.8 ns worst in the same run (design notes, section 18).
   * - Q3
     - The switch row judged one bare cell at vcm (8.32 kohm at ss_cold),
       while the cell's worst point lies just above vcm (10.68 kohm) and
       the damping switches see +-0.4 V.
     - serious
     - The row judges every switch as the top level builds it over its own
       swing, and the cell is a quarter wider.
     - ``tests/benches/switches.test`` and the switch row, 8.25 kohm
       worst in the same run; the switch fault still fails it (design
       notes, section 14).
   * - Q4
     - The filter drew 32.0 uA at tt against about 20 uA, the bias
       generator 7.36 uA against 3 uA, two device comments were false and
       the sizing flow printed FAIL in every run.
     - serious
     - The OTA is rebuilt from 0.5 uA units at 16 uA, the bias generator
       at most 3 uA, and the flow predicts its simulations (design notes,
       sections 15, 16, 19 and 20).
     - The rows supply_budget and supply_current, 19.86 uA at tt in the
       same run, and the flow's figures beside the simulated ones in the
       design notes, section 20.
   * - Q5
     - The model's defaults let a run with a missing parameter pass, and
       its agreement row checks only the capacitor ratios.
     - serious
     - Open. The model is not changed by the design at about 20 uA.
     - None yet.
   * - Q6
     - The model's THD is 14.6 dB more optimistic than the transistors',
       because it holds no switch charge.
     - serious
     - Open, as Q5.
     - None yet.
   * - Q7
     - The model scales its time constants as 1/bias, prints no settling
       and has no guards.
     - moderate
     - Open, as Q5.
     - None yet.
   * - Q8
     - The model drives variables from two always blocks and fails
       ``verilator --lint-only -Wall``.
     - moderate
     - Open, as Q5.
     - None yet.
   * - Q9
     - The CMFB halves sat opposite the outputs that they sense, so a top
       level would cross outp and outn over the cell.
     - moderate
     - Each half sits on the side of the output that it senses.
     - LVS of signoff/ota.toml in the same run.
   * - Q10
     - No port reached the cell's edge.
     - moderate
     - Every port ends on the outline, with inp and inn, and outp and
       outn, as mirrored pairs.
     - LVS of signoff/ota.toml, whose ports must lie on drawn shapes, in
       the same run. The top-level layout that would use them is not
       drawn yet.

Of the minor findings, ph2 no longer couples into the bottom-unit row (0
fF into bb, 0.001 fF into ba), each common-centroid row has a dummy at
both ends, the response record and the plots are remade from a committed
tree, and the noise plot names each run by its process and supply at
85 C. The metal density of the cell and a fill keep-out over the summing
nodes belong to the drawn filter and stay open.

8 Findings on the plan for about 20 uA
======================================

The change of the OTA to units of 0.5 uA with a tail above a side's top
current, the bias generator at 3 uA, the wider switch and the mended
benches were reviewed by one fresh reviewer who had the specification and
the changed plan only, and worked by reading and arithmetic. Three faults
were reported.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The trim sets the code from the supply current, which the tail does
       not change, so the tail's own path (one feed unit and one diode
       unit of 10 and 12 um2) carries its mismatch straight into the
       trimmed tail: about 1.7 to 3.2 % sigma, 6 to 11 % in the worst of
       20 seeds with quantisation, against 7.2 %.
     - serious
     - The tail diode is three tail units fed by three top units, a third
       of the sigma of one.
     - The tail trim row with 20 seeds at the four corners, 5.94 % worst
       in the same run.
   * - V2
     - With the tail above a side's top current the fold node of the
       slewing side collapses in every large phase, and the reviewer
       estimated 60 fC of charge kicked onto the tail bias line, a dip of
       30 mV and a slow recovery of the tail current.
     - moderate
     - None needed beyond the settling row. On the schematic at ss_hot the
       fold node falls to 0.30 V in each phase, the tail node stays at or
       above 0.295 V and the tail bias line moves by 2 mV, because the
       tail units stay in saturation (design notes, section 15).
     - The settling row at the four corners (263.8 ns worst in the same
       run, 230.5 ns at the crossings), and the slewing plot at ss_cold in
       the datasheet.
   * - V3
     - With 24 tail units the bottom current is 8 - 6 = 2 uA, so a tail
       error reaches it three times over, and a trimmed tail 7 % high
       leaves 1.6 uA, near the current at which settling failed.
     - moderate
     - 22 tail units with 16 top units a side, so the bottom current is
       2.5 uA and a tail error reaches it 2.2 times (design notes,
       section 16).
     - The settling and tail trim rows; the OTA's own row of 4.8 MHz,
       which the smaller tail still meets with 5.19 MHz at ss_hot in the
       same run.

9 Finding on the held production trim
=====================================

The fix below was reviewed by one fresh reviewer, whose four findings are
kept with their fixes in the design notes, section 21.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Code read at 1.8 V and 27 C and held: 9.21 % at ss_cold sample 12.
     - serious
     - Reference and DAC cascoded from iref, tail diode under an input
       replica.
     - The tail trim row at each worst rounding; ``make mirrors``.
