============
Design notes
============

Each note below records a failure met while the filter was built, with its
cause and the fix now in the design. The runs named are schematic runs of
``signoff sim`` at the corner given.

1 Mirror ratios across corners
==============================

The first OTA mirrored the bias diodes with wider or multi-finger devices
of the same length. A nominal ratio of 10 measured 11.0 at ff_hot and 13.7
at ss_cold (one 60 um, 20-finger device against a 6 um, 2-finger one, at a
fixed gate voltage). The kit's model bins are chosen by width, so the two
devices do not track. The trim would have carried the spread straight into
the tail current.

Fix: every ratio that the trim relies on is built from repeated instances
of one geometry (the biasgen diode's), in the OTA and in the DAC.

2 OTA noise above its budget
============================

At 85 C the first cut read 265 uV at tt against the limit of 250 uV. A
breakdown by device group showed the NMOS bottom sources as the largest
part, 120 uV of sampled thermal noise in ph1 and 104 uV of weighted flicker
noise. They ran at gm/ID near 19 with 2 um of gate, and the kit's nfet_01v8
has a thermal noise factor near 2.

Fix: the bottom units are 2 um by 4 um at a Vdsat near 0.15 V and the top
units 10 um by 4 um at a Vdsat near 0.16 V. The whole sign-off run after
the fix (the CI run of 2026-12-25 on commit cd7acf5) reads 231 to 247 uV,
worst at ff_hot, with little margin left.
A larger cut needs more current or a wider swing budget.

3 Settling read from the switching glitch
=========================================

The settle bench first read 485 ns at ss_hot, a phase that never settled.
The phase's final value was taken where ph2e crosses half the supply, in
the middle of the summing-node switches' charge injection, which moves the
differential output by about 0.2 mV within 1 ns. The band of the last
counted phase is 90 uV.

Fix: a phase ends where ph2e starts to fall (90 % of the supply). The same
run then reads 328 ns. Section 18 moves the end to 99 % of the supply.

4 Non-steady start of the held-sample benches
=============================================

The settle bench's noise-floor check first failed with 386 uV of wander in
the steady phases before the step. The bench clock began in ph2, so the
first charge transfer found C1 empty and C3 full, and the output then
crept back with the filter's own 3.2 us time constant.

Fix: the bench clock starts high, so the operating point is taken in ph1
with C1 holding the input and C3 empty. The wander is now under 1 uV.

5 Trim refused at the typical corner
====================================

The first trim readings at tt gave a difference of 15.42 uA against a
provisional target of 10 uA. The script refused the reading as outside 0.70
to 1.35 of its target, and the bench run stopped, as it must for a reading
that no code can correct.

Fix: the target is the difference that the typical design draws at nominal
reference current, read by the deadstart bench at tt. It was 15.18 uA after
the noise fix of note 2 and is 17.85 uA for the sizing of note 6. The first
whole run still used 15.42 uA, and its trimmed tail currents sat 1.5 to 3 %
low on average, with a worst error of 7.4 % at ss_cold against the limit
of 8 %. With the target read from the design, the worst error in the CI
run of 2026-12-25 on commit cd7acf5 is 6.0 %, at ss_cold, where the DAC units and the tail units see less
drain voltage than their diodes and give 2 to 3 % less current. The
design at 20 uA keeps the target in trim/design.tcl (section 19).

6 Sizing flow against simulation
================================

The sizing flow first searched continuous widths and currents and missed
its noise and current budgets at every point. It now searches the unit
counts that the netlist is built from, with the noise model of the noise
bench. Its least-current point has 6 tail units, 6 top units and 6 bottom
units a side and a 36 um input pair, 24 uA for the OTA, above the plan's
budget of 20 uA. The netlist follows it. The flow predicted 378 ns of
settling for 5 units a side, which simulated at 328 ns at ss_hot, because
it adds the slewing of the largest step to the accuracy of the smallest
counted phase. The flow's OTA gain at the swing ends, 57 dB at ss 85 C, is
below the plan's 60 dB budget, while the step bench of the CI run of
2026-12-25 on commit cd7acf5 reads a DC gain of 6.01 to 6.03 dB at every
corner and a worst settling of 277 ns. Section 20 corrects the flow's
models against simulation.

7 Bias generator current
========================

The plan budgets 3 uA for the bias generator. It draws about 7 uA, because
the vbp diode, the branch that feeds the tail diode and the branch that
feeds the CMFB reference are each one top unit at 2 uA, and the two
cascode-bias branches add 0.5 uA each. The units keep the mirror ratios
exact at every corner (note 1). The supply current after trim is 31.9 uA
at tt against the limit of 40 uA (the same CI run). Section 19 brings the
bias generator to 2.5 uA.

8 Noise margin at 85 C
======================

The first landing read 246.6 uV at ff_hot against the limit of 250 uV,
and the hold-phase OTA part was 174.9 uV at every corner. A breakdown of
that part by device group (ngspice .noise, ph1 held, ff_hot) gave
109.4 uV from the bottom sources, 103.8 uV from the input pair, 83.3 uV
from the top sources and about 20 uV from each cascode pair. A one-device
bench at ss and 85 C measured a drain noise gamma of 2.1 to 2.4 for
nfet_01v8 at every W and L tried (2.30 at W 2 L 4 and 1 uA), against
1.28 for the nfet_01v8_lvt input pair and 0.87 for the pfet_01v8 top
units. The bottom sources, with 58 % of the input pair's gm, therefore gave
more noise than the pair. The target was 240 uV at both 85 C corners.

The attempts, in order:

1. Longer bottom units in the sizing flow (W 2 L 8, or W 1 L 4). The flow
   gave a hold-phase part 11 % lower in power, about 238 uV in all, and a
   bottom Vdsat of 0.20 V, past the plan's 0.15 V. Not simulated, not
   taken.
2. Fewer bottom and top units than tail units (P = 5, N = 6). The flow's
   slewing rule refuses it, because the cascode branch on the slewing side
   would starve. Not taken.
3. One res_high_po_0p35 resistor (l = 9 um, 9.9 kohm nominal) under the
   six bottom units of each side, with the CMFB reference in biasgen
   degenerated to match (two bottom units on three such resistors). On the
   schematic the noise bench read 224.06 uV at ff_hot without the
   resistors' own noise and 229.16 uV with it (``signoff sim
   signoff/bonas.toml noise --corner ff_hot`` on the working tree of
   2026-12-25). This is the design now. It went through a design review
   (doc/design_review.rst, section 6).

On the extracted OTA the same command reads 228.6 uV at ff_hot (hold-phase
part 157.0 uV, flicker 31.4 uV), 219.5 uV at tt and 85 C and 210.9 uV at
ss_hot, so both 85 C corners are under 240 uV. The kit's poly resistor
models have no flicker noise, so the resistors add thermal noise only.

9 Low-end headroom after degeneration
=====================================

The degeneration drops 68 mV at ss_hot with high R. With the NMOS cascode
gate unchanged, the bottom node stayed at 0.283 V, which left the NMOS
cascode 26 mV above its Vdsat at an output of 0.41 V and the bottom unit
63 mV above its own.

Fix: the vbnc diode in biasgen is 0.55 um wide instead of 0.5 um. The
bottom node sits at 0.263 V at ss_hot, so both devices keep about 45 mV.
The sizing flow, which places the node at 0.2 V plus the drop, puts it at
0.268 V.

10 Clock windows at ff, 1.98 V, -40 C
=====================================

At ff, 1.98 V and -40 C the clock generator gave 4.30 ns of non-overlap
and 1.52 ns of early lead, against 5 ns and 2 ns, from ``signoff sim
signoff/bonas.toml clkgen --corner ff_hot --at temp=-40``. Each interval
was a gate-oxide load discharged by a long lvt nmos, so it followed the
transistor current, which rises with supply, with cold and at ff. The
ramps ran 2.6 times as fast there as at ss, 1.62 V and 85 C.

Fix: each long nmos is a minimum switch with a res_high_po_0p35 resistor,
and each ramp is sensed by a mid-rail inverter, so every interval is close
to RC ln 2 at any supply and the spread is 1.8 to 1. The non-overlap
resistor is split around its switch, because with all of it above the
switch the filter's operating point did not converge at ff with high R
and C. The four window rows now run at -40 C and 85 C at every corner, and
doc/crossings.rst holds the supply and passive crossings.

11 Model parameters taken unread by the compiler
================================================

The model bench passes its parameters to Icarus as ``-P`` overrides on the
command line. A value with a stray character (``1.1e-12x`` for C1)
compiled without an error, and the model ran with a value that no block
run had measured. The tcltest case of a garbled value found it.

Fix: benches/realmodel.tcl checks every value as a plain decimal number
before it reaches the compiler, and the bench fails on any other.

12 A failing test that was not counted
======================================

tests/all.tcl runs each test file in a child process and adds up the
counts that the file prints when it calls cleanupTests. The first version
of tests/measure/spectrum.test had no such call, so its one failing case
(a flat record taken for a tone, from rounding error) was printed but not
counted, and the run reported no failure.

Fix: all.tcl fails any test file that never calls cleanupTests, and
measure::thd refuses a tone whose power lies below the rounding of the
record's own level.

13 Widened switches that were not widened
=========================================

To find the source of the transistors' THD (datasheet section 7.1), the
first runs widened one switch at a time with ``m=4`` on its tgate
instance. Each gave the THD and gain of the record to four digits. The
tgate's devices are the kit's subcircuits, and in this ngspice the
multiplier on the outer instance did not reach them: an operating point
of one tgate at m=1 and one at m=4, with the same 10 mV across each,
gave the same 7.147 uA. The product's netlists hold no ``m=``, as the tool
notes ask of the project's own subcircuits.

Fix: a switch is widened by three more instances in parallel with it, and
those runs are the ones in the datasheet.

14 Switch resistance just above vcm
===================================

The switch row judged one bare transmission gate at vcm, which read
8.32 kohm at ss_cold. At 1.62 V and -40 C both of its devices are barely
on at mid-supply, and the resistance peaks about 50 mV above vcm, where the
cell read 10.68 kohm against the budget of 10 kohm. The peak lies inside
the swing of every switch, so widening some of them by parallel instances
would not have been enough.

Fix: the switch bench (benches/switches.tcl) builds every switch of
cells/bonas.spice with its parallel instances and sweeps it over the swing
that it sees (+-0.3 V for s1 and s2, +-0.4 V for s6 and s8, +-0.1 V for
the switches at vcm and the summing nodes). The cell is a quarter wider
(nfet W 2.5 um, pfet W 3.2 um) and reads 8.25 kohm at ss_cold. The wider
switches add a quarter more channel charge, which the early phases keep
signal independent at the summing node.

15 Starved cascode in each large phase
======================================

The OTA was rebuilt from 0.5 uA units, and its current was cut by taking
fewer top units than the tail needs in slewing. Trials on the schematic,
each with a stand-in bias generator of matching units, gave the following
results (``signoff sim`` of the settle, loop and noise benches).

.. list-table::
   :header-rows: 1

   * - Tail units
     - Top units a side
     - Bottom current a side
     - Settling, ss_cold
     - Settling, ss_hot
     - Loop UGF, ss_hot
     - Noise, ff_hot
   * - 24
     - 16
     - 2 uA
     - 264 ns
     - 310 ns
     - 5.53 MHz
     - 208 uV
   * - 24
     - 14
     - 1 uA
     - 435 ns
     -
     -
     - 200 uV
   * - 22
     - 15
     - 2 uA
     - 318 ns
     -
     - 5.49 MHz
     - 209 uV
   * - 22
     - 16
     - 2.5 uA
     - 296 ns
     - 297 ns
     - 5.16 MHz
     - 212 uV

With 14 top units a side the starved side's bottom current of 1 uA could
not recharge its fold node in time, and settling failed. With the tail
above a side's top current, the input device of the slewing side takes
more than its top units give at the start of each large phase: its fold
node falls to about 0.30 V (from 1.28 V) in the first nanoseconds, the
pmos cascode turns off, and that output is pulled down by its bottom units
alone while the other side charges. This happens in every phase of a
full-scale signal, because the reset of C3 alone puts 140 mV on the OTA's
input. The tail node stays at 0.295 V or more and the tail bias line moves
by 2 mV (ss_hot, 24 tail units), so the tail stays in saturation and the
bias does not carry the disturbance into the next phase.

The design takes this route with 22 tail units (section 16). The slewing
phase at ss_cold is shown in the datasheet's section 4.

16 Folded current as a small difference
=======================================

With 24 tail units the CMFB sets each bottom current to 8 - 6 = 2 uA, so a
tail error of e moves the bottom current by -3e, and a trimmed tail 7 %
high would leave 1.6 uA, close to the current at which settling failed
(section 15). A review of the plan (doc/design_review.rst, section 8, V3)
found it.

Fix: 22 tail units (11 uA) with 16 top units a side, so each bottom
current is 2.5 uA and a tail error reaches it 2.2 times. The bottom units
are five a side over three 7.5 um resistors in series, which keeps their
drop at 62 mV. The phase-2 loop unity-gain frequency falls from 5.53 to
5.16 MHz at ss_hot in the trial, still above the OTA's own row of 4.8 MHz.

17 Held operating point off by the clock coupling
=================================================

The held-phase benches closed the common mode at out_cm - cmfb =
vcm - vbcm, the CMFB's ideal relation. The clocked circuit sits a few mV
off it, because the clock lines couple into the CMFB nodes of the drawn
OTA, and at ff_hot the noise bench's ph1 operating point lay 4.90 mV from
the clocked output, against the bench's own abort at 5 mV.

Fix: the loop and noise benches close the common mode at the out_cm -
cmfb that their own clocked run shows at the end of the held phase. On the
previous design at ff_hot the ph1 error went from -4.90 mV to -0.43 mV and
the ph2 error from -1.96 mV to -1.04 mV, with the noise figure unchanged
(228.60 and 228.62 uV). The OTA-alone and model benches have no clocked
run and keep the ideal relation.

18 Settling read inside the switch edge
=======================================

The end of each phase where ph2e falls through 90 % of the supply (note 3)
still lies inside the switch edge: the summing-node switches begin to open
as soon as ph2e leaves the rail, and their charge moved the output by
40 uV against a band of 89 uV at ss_cold.

Fix: a phase ends where ph2e passes 99 % of the supply, the supply being
the median of ph2's high samples. A first version took the supply as the
peak of ph2, which overshoots the rail by about 18 mV at the clock edges,
so 99 % of it lay above the rail, and at ss_hot only two phases were found
and counted. On the settle record of the previous design at ss_cold the
row went from 282.7 ns to 265.0 ns.

19 Bias generator at 3 uA
=========================

The bias generator drew 7.36 uA, from three branches of 2 uA and two
cascode-bias branches. It is rebuilt from the OTA's units of 0.5 uA. The
reference diode has 104 DAC units, so the DAC sinks a quarter of iref
scaled by (20 + code)/26, and the vbp diode is one top unit at 0.5 uA at
code 6. The tail diode is three tail units fed by three top units, so that
its mismatch against the OTA's tail stays within the trim budget (design
review, V1). The CMFB reference is one bottom unit over fifteen of the
OTA's 7.5 um resistors, a fifth of the current through five times the
resistance.

The weak diodes that set the cascode gates tracked the corners badly at
these currents. The cascode gates are tapped instead off the vbp branch
(vbpc, through 130 um of poly below the diode) and off the CMFB reference
(vbnc, through 310 um above it), with a fifth of each OTA cascode in the
branch so that the diodes sit at the OTA's drain voltages. They cost no
current. The generator draws 2.51 uA in an operating point at tt after
trim. An operating point of the bias generator and the OTA alone, with the
outputs held at vdd/2 and at vdd/2 +-0.4 V a side, gives the margins above
Vdsat below, in mV. The bottom node sits at 0.29 V at ss_hot rather than
0.26 V, where the bottom unit and the nmos cascode keep about the same
margin, and the bottom unit keeps 32 mV at ff_hot, where the poly is at its
low corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top units
     - Bottom units
     - nmos cascode, low output
     - pmos cascode, high output
     - Bottom node
   * - tt
     - 50 to 54
     - 50 to 56
     - 187
     - 230
     - 0.25 V
   * - ss_cold
     - 38 to 42
     - 66 to 73
     - 116
     - 181
     - 0.25 V
   * - ss_hot
     - 58 to 63
     - 55 to 64
     - 48
     - 105
     - 0.29 V
   * - ff_hot
     - 59 to 64
     - 32 to 38
     - 271
     - 288
     - 0.25 V

The production trim's supply step of the new design is 10.57 uA at tt, read
from the supply bench's trim line on the extracted OTA.

20 Sizing flow against simulation at 16 uA
==========================================

The flow printed FAIL in every run: its OTA gain at the swing ends read
57.4 dB against a budget of 60 dB, where the simulated OTA reads 70 to
71 dB, and it refused any tail larger than a side's top current. Its
figures were set beside the benches' for the design in cells/ota.spice,
and each model that differed by more than 3 dB of gain, 10 % of frequency
or settling time, or 5 % of noise was corrected.

* The unit tables were scaled from 5 um wide devices, which the kit's
  model bins put 20 to 60 mV off in VGS for these narrow units. Every unit,
  cascode and replica now has tables at its own finger width.
* The top and bottom source nodes sat at a fixed 0.2 V. They now follow
  the bias generator as built, with the cascode gates tapped off its
  branches, and are solved again at each swing end.
* The gain at the swing ends was the worse side's alone. With the CMFB
  holding the common mode, the differential gain is 2 kappa gm1 over the
  sum of both sides' output conductances.
* The loops were a single pole beta gm / C. Both phases are now
  half-circuits with the switches' on-resistance in series with C1 and
  C3, which the phase-2 frequency and time constant depend on.
* The settling added the largest step's slewing to the accuracy of the
  smallest phase. It now runs every counted phase of the settle bench's
  step, with the charge shared when the phase-2 switches close and, for
  the starved OTA, the recovery of the fold node that collapsed at the
  start of the phase (section 15).
* The noise model was right and stays. It now takes each corner's own
  temperature, capacitance, resistance and noise tables.

The table below holds the flow's figures (``make predict``) and the
simulated ones of the extracted OTA, from the settle, loop, model and
noise benches of ``signoff sim`` on commit 6d56725, whose circuits are
those of the CI run of commit 81b740b. The gains are differential, at zero
output and at +-0.4 V a side, the simulated ones the slopes of the model
bench's transfer record. The noise runs at 85 C, tt at tt's supply and ss
at 1.62 V with high R and C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, flow
     - tt, simulated
     - ss_cold, flow
     - ss_cold, simulated
     - ss_hot, flow
     - ss_hot, simulated
   * - OTA gain, swing ends
     - 70.71 dB
     - 70.81 dB
     - 69.57 dB
     - 69.73 dB
     - 64.89 dB
     - 66.12 dB
   * - OTA gain, centre
     - 72.80 dB
     - 72.43 dB
     - 72.05 dB
     - 72.19 dB
     - 71.95 dB
     - 71.41 dB
   * - Loop UGF, ph2
     - 6.22 MHz
     - 5.93 MHz
     - 7.37 MHz
     - 7.15 MHz
     - 5.09 MHz
     - 4.87 MHz
   * - Loop UGF, ph1
     - 13.63 MHz
     - 13.41 MHz
     - 15.45 MHz
     - 15.39 MHz
     - 11.78 MHz
     - 11.58 MHz
   * - Settling
     - 228.6 ns
     - 216.6 ns
     - 250.8 ns
     - 256.9 ns
     - 260.0 ns
     - 263.8 ns
   * - Noise at 85 C
     - 204.2 uV
     - 201.8 uV
     - 195.9 uV
     - 193.7 uV
     -
     -

Every figure now agrees within its bound, the largest differences being
1.23 dB of gain at the swing ends at ss_hot, 4.8 % of phase-2 frequency at
tt and 5.5 % of settling at tt. The flow's noise holds a fixed flicker
allowance of 50 uV where the bench reads 28 uV, and agrees within 1.2 %
without it.

The budgets changed only where the plan changed: the OTA's current from 20
to 17 uA and settling from 330 to 360 ns. The flow reads the phase-2
frequency 4.7 % high at ss_hot, so its search asks for 4.8 MHz times
1.047, and it judges settling with the tail 8 % high as well, since the
trim holds the supply current and a tail error comes out of the bottom
current alone (section 16).

The flow's least-current design is 22 tail units, 15 top units a side and
a pair of 18 um by 0.25 um, at 15 uA, one top unit a side below the
netlist. It settles in 359.7 ns at ss_hot with the tail 8 % high in the
flow, 0.3 ns inside the budget and well inside the flow's own settling
error, it was not simulated, and the flow's fixed flicker allowance cannot
see the extra flicker noise of a pair of 4.5 um2 against the netlist's
18 um2. The netlist keeps 16 top units a side, for which the flow gives
294.0 ns with the tail 8 % high.

21 Tail current with the trim code held from test
=================================================

A die is trimmed once, at test, and keeps its code over the whole supply
and temperature range. The trim procedure of every bench now does the
same: it reads idd0 and idd15 at 1.8 V and 27 C on the corner's process,
passives and mismatch sample, and returns to the corner with the code
held. The tail trim row also runs each sample at its own worst rounding of
the code. With the bias generator as it was, the row then failed at
ss_cold. Sample 12 read a tail 9.21 % low at 1.184 times the reference
(code 2), and samples 8 and 16 read 8.26 % and 8.05 % (commit 09b0afd,
``signoff sim signoff/bonas.toml trim --corner ss_cold --samples 20``).
The bench before had read the code again at each corner's own supply and
temperature, which no die gets, and had run the reference at 0.8, 1.0 and
1.2 of nominal only, where the rounding of the code never reaches its
negative extreme.

Two mirrors of the bias chain had their outputs at other drain voltages
than their diodes. The DAC units sank their current from vbpc, which
follows the supply and the pmos threshold (0.59 V at tt and 0.30 V at
ss_cold in the mirrors record below), while the reference diode sat at its
own gate voltage. The tail diode also sat at its gate voltage, well above
the OTA's tail node (0.25 V at ss_cold). Both mirrors lost current between
the test condition and ss_cold.

Fix: the 104 reference units sit under four low-Vt cascode units and the
DAC under one (40 um by 1 um each), all with their gates at iref. At code
6 they run at one density, so the DAC's drains follow the reference's at
0.13 to 0.16 V while vbpc moves. The tail diode sits under a replica of
the input device, two of its 6 um fingers with the gate at vcm, so its
drain follows the tail node. No branch is added, and the supply step
stays at 10.57 uA. ``make mirrors`` on commit 2505505 gives the tail
current at code 6 and nominal reference, held from 1.8 V and 27 C, and
each mirror's output against its diode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail drift from test
     - DAC drain against reference drain
     - Tail diode drain against tail node
   * - tt
     - 0.00 %
     - +0.7 mV
     - -3.7 mV
   * - ss_cold
     - -0.16 %
     - -3.6 mV
     - -1.5 mV
   * - ss_hot
     - -0.04 %
     - -0.3 mV
     - -0.1 mV
   * - ff_hot
     - +0.10 %
     - +4.5 mV
     - -7.7 mV

In the CI run of commit 4b925e7 the row reads 6.60 % worst over 20
samples at the four corners (ss_cold sample 14), and 5.58 % at tt, 4.85 %
at ss_hot and 4.92 % at ff_hot. What remains is mismatch, mostly of the
tail's own path (three feed and three diode units against 22 tail units),
and the rounding of the code, which each sample's worst run takes near its
extreme.

The bench met two problems of its own. The worst rounding is predicted
with the DAC gain taken as (20 + code)/26, and the mismatch between the
DAC's bits moves the reading from the prediction by up to 0.23 points in
that run, so the prediction only aims the run and the figure is the
reading. The readings also carry numerical noise, which moves an
unrounded code by up to about a tenth of a code from one reference current
to the next.
A first version of the bench failed when its run lay more than 0.04 of a
code from the aim. The bench now brackets the step edge with further runs
(spread::next) until a run on the aimed code lies within 0.09 of a code of
the edge, and fails after four. In the CI run 77 of the 80 seeds took
their first run. At ff_hot the first run of sample 9 lay 0.106 of a code
from its aim, that of sample 14 0.041, and that of sample 10 crossed the
step by 0.064, so those seeds took two, two and three runs.

Fix of the run time: the new bench first took 6969 CPU-seconds over its 80
runs, and the whole sign-off 12111 against the budget of 12000, on the
same 8-core machine (commit 2505505). The trim readings and the tail are
now averaged over one whole cycle after the same lead instead of two.
Four decks of that run re-run by hand with both windows (tt sample 3,
ss_cold sample 14, ss_hot sample 5 and ff_hot sample 9) moved idd15 -
idd0 by at most 0.003 % and the tail by at most 0.01 %. The untrimmed
tail, which fed no row, is no longer read. The CI run of 4b925e7 then took
10618 CPU-seconds.

The change was reviewed by one fresh reviewer (design review, section 9),
who reported four findings from operating points of the bias generator
and the OTA over 20 seeds:

* The mismatch of the trimmed tail has a sigma of 2.2 % at -40 C against
  1.8 % at 27 C, because the trim corrects only at 27 C and gm/ID rises in
  the cold, so the row holds with 1.4 points to spare at ss_cold. Not
  fixed: a smaller sigma needs larger units in both the OTA and the bias
  generator, or more units and current in the tail's path.
* The tail diode's drain lies 7.7 mV below the tail node at ff_hot on
  nominal devices and 11.9 mV below it with mismatch at ff, 1.98 V, which
  moves the tail by under 0.2 %. Not fixed here. The replica's drain sits
  at vbn, so its Vds falls to 0.12 V at 1.98 V where the input pair's is
  1.1 V.
* An aim taken by scaling the readings at the nominal reference misses by
  up to 0.13 of a code. The bench interpolates between its three readings
  instead and checks each run's own unrounded code; the aims landed within
  0.004 of a code but for the noisy run above.
* With every bias line pulled to its off rail and the reference still
  driven, xmdc sinks a quarter of iref from vbpc, 501 nA at tt against an
  off-current limit of 100 nA. This path existed before, through the DAC
  units, and is left to the power-down mode, which needs a switch in it.
  The replica also needs vcm: below about 0.4 V of vcm, vbn rises to the
  supply, so a wake-up must bring vcm up before the bias.

22 Sign-off budget in CPU seconds
=================================

The CI run of commit a6bdc87 on this project's machine took 10221
CPU-seconds of sign-off, under the budget of 12000 that ``make test`` then
held. On other machines the same commit signed both configurations off and
then failed that budget with 14080 CPU-seconds in 2037 s. A budget in
seconds passes or fails with the machine and its load, not with the
design; at that cost a 2-core machine of the slower kind needs about 117
minutes for the sign-off alone, where CI has 120 in all.

Fix of the gate: every bench prints ngspice's iteration and equation
counters before each reset, which zeroes them, and at its end, and
``make work`` (``tools/work.tcl``) sums iterations times circuit equations
over every run of every configuration and fault rerun. The count is the
same on every machine. Commit 212c0a3 adds only that printing to
a6bdc87; its count is 25354318663, and the gate is 85 % of it, which on
the slower machines is 11968 CPU-seconds, 100 minutes on 2 cores. The CPU
seconds and wall time stay printed as records with the machine's cores
and processor.

Fix of the cost, where a figure stays as it was. The iteration counts
below are from the sign-off run of 212c0a3 (``make signoff`` on a clean
clone) and the CI run of 4b3dd97, whose values.csv files are identical in
both configurations:

* A plain operating point leaves the integrator's and the CMFB's nodes
  floating, and ngspice's first Newton attempt from a reset's zero start
  fails, then often its dynamic gmin stepping, before true gmin stepping
  lands: 1533 iterations for the first reading of the CMFB reference in
  the supply bench at tt. The three such operating points of
  ``trim.ctl`` go straight to gmin stepping (noopiter), 119 iterations
  there; they only read vbcm, a node of the bias generator that the
  floating nodes do not load. The tail reading of the trim bench no
  longer repeats the operating point at the held code that ``trim.ctl``
  has just taken. The trim bench's work fell from 12544 to 8883 million.
* The model bench's held DC sweep runs at reltol 1e-6 and abstol 1e-15,
  where Newton misses from one point to the next, so each of its 73
  points was solved again through both gmin steppings: 154979 iterations,
  more than half the bench's work. With noopiter it takes 16063, and the transfer lies
  within 1.1e-7 V of the earlier one at the four corners.
* The dead-start bench no longer reads the supply current with the clock
  held, which no row judged. It last read 29 to 30 % below the clocked
  reading at the four corners (CI run of commit 4b3dd97). The bench's
  work fell from 0.97 to 0.62 billion (CI run of e89cf30).
* The command benches now run ngspice line-buffered. Fully buffered, the
  cpu_s line of ``benches/cpu.tcl`` had landed inside one of ngspice's
  lines in the OTA's otaloop log, where neither table could read it.

Tried and not kept, on copies changed by hand, which name no run:

* noopiter on every operating point, from the fixture. In the model
  bench's deck the transient's operating point of the trim readings then
  failed both gmin steppings and source stepping, and ngspice's transient
  operating point took over; the readings moved by 0.05 %.
* The trim readings with a 50 ns step limit instead of 10 ns. The step
  idd15 - idd0 moved by under 0.02 % at tt, but at ss_cold four of the 20
  seeds took another worst-rounding reference, and the tail error of
  sample 6 moved from 4.885 % to 4.715 %.
* The clock generator bench with a step limit of 0.5 or 1 ns instead of
  its 0.1 ns step: the non-overlap moved by up to 1.3 ns and the current
  by up to 2 % at ss_cold.

In the CI run of commit e89cf30 the whole sign-off's work was
19022990771, 75.0 % of 212c0a3's, with values.csv files identical to
212c0a3's in both configurations.

What stands in the way of a deeper cut: the trim bench is 47 % of the
work. Each of its four references takes three transients of 3.3 us. Their
2.25 us lead, cut to 1.25 us on a copy changed by hand, moved the trim
step by 0.044 % at tt, and each transient's own operating point, with the
floating nodes held by .ic, needs up to about 1500 iterations by
ngspice's default route and fails by the short one in some decks. The settle bench, 13 %, needs its lead at
ss_cold, where the start sits 186 uV from the settled output and closes
with the filter's time constant.
