=====================================================
BONAS first-order switched-capacitor lowpass, SKY130
=====================================================

1 Description
=============

BONAS is the anti-alias and channel filter in the receive baseband of a
low-power narrowband receiver. It is a fully differential, first-order,
active switched-capacitor lowpass with a gain of 2 (6.02 dB) and a corner
of 50 kHz at a 1 MHz clock. It drives the converter's 1 pF per side, and
its output is valid at the end of phase 1, when the converter samples it.
It is built on sky130A with 1.8 V devices and draws 19.8 uA after trim at
tt (section 3, extracted OTA). The OTA is designed for 16 uA and the clock
generator draws 1.4 uA, which leaves 2.4 uA for the bias generator.

C1 samples the input on its bottom plate in phase 1. In phase 2 the
bottom plates of both sides are joined, so the differential charge moves
onto C2, with the damping capacitor C3 across it. C3 is emptied in every
phase 1, which sets the pole.

.. code-block:: text

    (C2 + C3) vo[n] = C2 vo[n-1] + C1 vi[n-1/2]
    H(z) = (C1 / (C2 + C3)) z^-1/2 / (1 - p z^-1),   p = C2 / (C2 + C3)

The arrays hold 20, 27 and 10 MIM units of 5.1 um square (55 fF nominal),
so the DC gain is C1/C3 = 2 and the step-derived corner is
fs ln(1 + C3/C2) / 2 pi = 50.1 kHz at every cap corner. The amplifier is a
folded-cascode OTA with a low-Vt NMOS input pair, degenerated NMOS bottom
sources and switched-capacitor common-mode feedback, sized by a gm/ID flow
for the least current that meets the noise budget and 0.1 % settling. A
4-bit DAC scales every bias current by (20 + code)/26 against the spread
of the reference current.

.. code-block:: text

                10 kohm          C1 (20 u)          C2 (27 u) || C3 (10 u, emptied in ph1)
    inp, inn ───/\/\─── ph1 ──┤├── ph2e ──┬──────────┤├──────────┬──── outp, outn
                       bottom plates      │  sump, sumn           │     (1 pF each)
                       joined in ph2      └──[ ota + SC CMFB ]────┘
                                                    ^
    clk ──────> [ clkgen ] ── ph1, ph2, ph1e, ph2e ─┤
    iref, trim3..0 ──> [ biasgen + trim DAC ] ── vbp, vbn, vbpc, vbnc, vbcm

The clock generator makes two non-overlapping phases and early copies of
both from poly RC delays. The early phases open the switches on the
summing-node side first, so the charge that the switches inject does not
depend on the signal.

2 Pins
======

The top-level subcircuit ``bonas`` in cells/bonas.spice has the pins below,
in this order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential input, 0.8 Vpp full scale, common mode vcm +-0.1 V,
       driven through 10 kohm per side
   * - outp, outn
     - output
     - differential output, 1.6 Vpp full scale, common mode vcm, 1 pF load
       per side, valid at the end of ph1
   * - vcm
     - input
     - common-mode reference vdd/2 from the converter
   * - iref
     - input
     - reference current, 2 uA nominal, +-20 %, sourced into the pin
   * - clk
     - input
     - 1 MHz, 50 % duty, CMOS levels; ph1 while clk is high
   * - trim3 .. trim0
     - input
     - bias trim code, CMOS levels, static

3 Electrical characteristics
============================

3.1 Conditions
--------------

Every figure is taken at the four corners below, after the production trim
of section 5. The benches drive vcm through 1 kohm with 10 pF, clk through
1 kohm with 2 ns edges, and the inputs through 10 kohm, and load each output
with 1 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - R and C
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

Rows marked with temperatures run at both ends of the range at every
corner. Mismatch rows run fixed seeds. The Typ column holds the tt figure,
or the mean of the tt figures where a row runs several seeds or
temperatures. The Source column says what the figure rests on. "Extracted
OTA" means that the OTA is the netlist that Magic extracts from its drawn
layout with wiring capacitance, while the arrays, switches and bias and
clock generators are schematics with junction areas and estimated wire
loads. "Schematic" means that the block is simulated from its SPICE
netlist alone, and "model" that the figure comes from the real-number model
of section 7.

3.2 Table
---------

The table below is generated from spec/values.csv of the sign-off run
named in its caption.

.. include:: characteristics.rst

The noise row is an estimate, because ngspice has no periodic noise
analysis. It combines .noise runs with phase 1 held and with phase 2
held, the OTA devices' own contributions only, with the kT/C noise of the
arrays computed from the simulated netlist's capacitances.

4 Typical performance curves
============================

Each curve below names the run or record that it was drawn from. The plots
are drawn by ``make plots`` (tools/plots.tcl with gnuplot).

.. figure:: plots/response.png

   Gain against frequency at tt. The transistor points and the model come
   from doc/records/response.csv, written by ``make response``.

.. figure:: plots/step.png

   Full-scale step from -0.4 V to +0.4 V differential at tt, with the
   samples held at the end of ph1 and the first integration phases after
   the step.

.. figure:: plots/noise.png

   Output noise at 85 C at each corner's process and supply, with its
   parts. The corners ss_cold and ss_hot run at the same conditions there.

.. figure:: plots/slewing.png

   The first integration phase after the full-scale step at ss_cold. The
   tail (11 uA) is larger than one side's top current (8 uA), so the
   input device of the slewing side takes all that its top units give, its
   cascode turns off and the output slews at about 4 V/us before it
   settles linearly.

.. figure:: plots/trim.png

   Tail current of the OTA after trim at each corner, for 20 mismatch seeds
   at 0.8, 1.0 and 1.2 times the nominal reference of 2 uA and at each
   seed's own worst rounding of the code. The code is read at 1.8 V and
   27 C and held at the corner.

5 Production trim
=================

The bias trim is set once at test, at 1.8 V and 27 C, and the code is then
held over the whole supply and temperature range. With the clock running
and zero input, the supply current is read at code 0 (idd0) and at code 15
(idd15), each averaged over whole clock cycles with both windows starting
mid-phase. The script trim/trim.tcl returns the code:

.. code-block:: text

    tclsh trim/trim.tcl IDD0 IDD15
    tclsh trim/trim.tcl -target 10.57e-6 1.56e-5 2.62e-5

Readings are in amperes. The difference idd15 - idd0 is proportional to the
reference current, and the DAC gain is (20 + code)/26, so the code is
round(26 target / (idd15 - idd0) - 20), clipped to 0 to 15. The target is
10.57 uA, the difference of the typical design at the nominal reference.
It is kept in trim/design.tcl beside the design's tail current of 11 uA,
from which the tail-current bench and the bench of the OTA alone take
their targets.
A difference outside 0.70 to 1.35 of the target is refused, because it
points to a dead bit or a wrong reading rather than to the reference
spread. Every bench of the sign-off applies the same procedure before it
measures: it reads idd0 and idd15 at 1.8 V and 27 C on the corner's
process, passives and mismatch sample, then returns to the corner's supply
and temperature with the code held.

The held code keeps the tail current because every mirror of the bias
chain has its output at its diode's drain voltage. The reference diode and
the DAC units sit under low-Vt cascodes whose gates are at iref, so the
DAC's drains stay with the diode's while vbpc moves with the supply and
temperature, and the tail diode sits under a replica of the input device
with its gate at vcm, at the voltage of the OTA's tail node.

6 OTA layout
============

The OTA with its common-mode feedback is drawn by layout/ota.tcl from the
PDK's device generators in Magic (``make layout``). The unit counts and
sizes are the numbers at the head of the script. The input pair is
common-centroid, the current-source units are interdigitated in ABBA
groups across four rows of top units and one row of bottom units, the
tail units fill four rows, and every row ends in dummies. Each half of the
CMFB lies on the side of the output that it senses, and every port ends on
the cell's outline, with inp, outn and sensen on the left edge mirrored by
inn, outp and sensep on the right. Each clock runs beside its complement
between the CMFB switches, and no clock line passes the bottom-unit row.

In the CI run of commit 4b925e7 on 2026-12-26 the configuration
signoff/ota.toml ended in SIGNOFF PASS: no DRC violation in the kit's
KLayout deck and in Magic's full rules, 96 devices and 20 ports matched by
LVS against cells/ota.spice, a cell of 75.0 um by 83.6 um (6275 um2), and
822 fF of wiring capacitance in the extracted netlist. In the same run its
one row, the phase-2 loop unity-gain frequency of the OTA alone, read
6.19 MHz at tt, 6.77 MHz at ss_cold, 5.07 MHz at ss_hot and 5.77 MHz at
ff_hot, against at least 4.8 MHz.

.. figure:: ota_layout.png

   The drawn OTA (``make layout-png``).

7 Real-number model
===================

model/bonas.sv is a real-number SystemVerilog model of the whole filter
with the pins of section 2, less the supplies. It works on the phase level.
At the end of each phase it solves the charge balance of the summing node
with the OTA's summing-node voltage as a fifth-order polynomial of its
output, so the OTA's finite gain and its curvature over the swing enter
the transfer. The summing-node parasitic CP adds to the arrays. Each phase
settles with its own time constant from the loop's unity-gain frequency,
slewing first where the step is larger than the slew rate times tau, and
the charge left on C1 and C3 by an unsettled phase 2 is lost as in the
circuit. The time constants and the slew rate follow the trim law, in
proportion to iref (20 + code)/26.

The model bench (benches/model.tcl) takes the parameters at each corner of
the sign-off run from short block runs of the same netlist: the array
capacitances from AC runs of a separate carray instance, the OTA's DC
transfer over +-0.9 V of output in the held phase-2 network, the loop
unity-gain frequency of each phase from Tian probes, the slew rate from a
step injected through 1 pF on each summing node, and the summing-node
capacitance with the OTA drains held. It then runs the model in Icarus
and the transistor filter at 10 kHz, and compares the gains.

The table below holds the parameters and figures that the model bench
printed at each corner in the CI run of commit 4b925e7 on 2026-12-26, read
from spec/model/CORNER/command.log of that run. The OTA is the extracted
netlist and the other blocks are schematic. The OTA gain is the slope of
the summing-node transfer at zero output, and the fit residue is the rms
error of the fifth-order fit over the swing.

.. list-table:: Model parameters and figures, the CI run of commit 4b925e7 on 2026-12-26
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - C1, C2, C3
     - 1102, 1488, 551
     - 1274, 1720, 637
     - 1274, 1720, 637
     - 946, 1277, 473
     - fF
   * - Summing-node capacitance CP
     - 168.3
     - 158.9
     - 165.3
     - 167.2
     - fF
   * - OTA DC gain at zero output
     - 72.67
     - 72.63
     - 71.73
     - 72.00
     - dB
   * - Residue of the transfer fit
     - 0.03
     - 0.07
     - 0.68
     - 0.01
     - uV rms
   * - Loop unity-gain frequency, ph1 and ph2
     - 13.44, 5.96
     - 15.44, 7.18
     - 11.69, 4.92
     - 11.92, 5.53
     - MHz
   * - Slew rate
     - 2.26
     - 2.16
     - 2.11
     - 2.40
     - V/us
   * - Trim code
     - 6
     - 6
     - 6
     - 6
     - 
   * - Gain at 10 kHz, transistors
     - 5.8484
     - 5.8526
     - 5.8485
     - 5.8525
     - dB
   * - Gain at 10 kHz, model
     - 5.8465
     - 5.8464
     - 5.8456
     - 5.8461
     - dB
   * - Gain error, model against transistors
     - 0.0018
     - 0.0061
     - 0.0030
     - 0.0064
     - dB
   * - THD at 10 kHz, 0.8 Vpp, model
     - -101.42
     - -98.28
     - -91.05
     - -102.52
     - dBc

The model's distortion is worst at ss_hot, where the OTA's transfer bends
most over the swing (the largest fit residue). The slew rate is
lower than in the earlier 24 uA design, because the tail is larger than
one side's top current and the slewing side's cascode starves (section 4). The planted fault
of the damping array, C3 built from 9 units instead of 10, moved the
model's gain at 10 kHz to 6.727 to 6.728 dB at the four corners in the
same run, outside the 5.55 to 6.15 dB of the function row, and was caught
by the model bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - gain_error_db
     - gain of the model at 10 kHz against that of the transistor filter,
       each fitted to 100 held samples from cycle 30 on
   * - thd_dbc
     - harmonics 2 to 10 of the model at 10 kHz, 0.8 Vpp differential, over
       a coherent record of 20 periods (2000 samples)
   * - gain10k_db
     - the model's own gain at 10 kHz, held to the limits of the function
       row

7.1 Distortion on transistors
-----------------------------

The THD record is too long for CI, so it is run by hand at tt with
``make thd``. The table below holds the record in doc/records/thd.csv,
from ``signoff sim records/bonas.toml thd --corner tt --samples 0``, 430 us
of the whole filter at reltol 1e-5 with 4 coherent periods of 10 kHz at
0.8 Vpp differential, beside the model bench's own figure from the same
target.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
   * - tt
     - -79.95 dBc
     - -101.03 dBc

The model reads 21.1 dB less distortion than the transistors. Both meet the
stretch goal of -60 dBc. The record was made at commit 401f5ff. The model's
only nonlinear element is the OTA's DC transfer, and its arrays are linear
as the PDK's MIM model is.

The cause was looked for on the earlier design of commit c07e248, with a
24 uA OTA and switches a quarter narrower, where the transistors read
-81.4 dBc and the model -96.0 dBc. The same command ran on scratch copies
of the sources at that commit, each with one change. A switch was made
four times wider by three more instances in parallel with it. Each run took
490 to 870 CPU-seconds; none is kept in doc/records.

.. list-table::
   :header-rows: 1

   * - Change from the record
     - THD
     - Gain at 10 kHz
   * - none (the record)
     - -81.44 dBc
     - 5.8488 dB
   * - 100 ohm source resistance in place of 10 kohm
     - -81.97 dBc
     - not kept
   * - schematic OTA in place of the extracted one
     - -81.84 dBc
     - not kept
   * - input switch s1 four times wider
     - -81.00 dBc
     - 5.8489 dB
   * - s4 (C1 to the summing node, ph2e) four times wider
     - -83.00 dBc
     - 5.8477 dB
   * - s5 (C3 to the summing node, ph2e) four times wider
     - -70.21 dBc
     - 5.8601 dB
   * - s6 (C3 to the output, ph2) four times wider
     - -84.22 dBc
     - 5.8473 dB

The bench refused the record of the s5 run, because two rows of its
waveform file carry the same printed time; its figures were taken with the
bench's own benches/thd.tcl after the repeated rows were dropped.

The source, the input switch and the extraction change THD by less than
1 dB, so the sampling path is not the cause. The distortion is added when
ph2 ends. In the record, the third harmonic at the end of ph2 is 2.7 dB
below that at the end of ph1, which is the factor C2/(C2 + C3) by which the
pole carries an error from one cycle to the next, and the summing-node
voltage against the output is the same at both instants, so the OTA's
static transfer, which the model holds, has not changed. The output moves
by 1.82e-4 w - 1.52e-4 w^3 (volts, w the differential output) from the end
of ph2 to the end of ph1, and the step comes when s4 and s5 open, about
3 ns after the clock edge. Making s5 four times wider makes THD 11 dB
worse, close to the 12 dB of four times its channel charge, and making s6
wider makes it better. The likely cause is therefore the channel charge of
s5 as it opens: part of it stays on the summing node and reaches the output
through C2, and the part that goes to C3 is thrown away in ph1. The split
depends on the path from C3 to the output through s6, whose on-resistance
and the OTA's output depend on the signal. This is confirmed only as far as
the runs above go; no run has split the charge of s5 from its clock
feedthrough.

The model moves charge at the phase level and holds no switch, so it cannot
show this error, and its THD at the other corners is optimistic by a like
amount. The present record reads more distortion than the earlier one.
Both the switches (a quarter wider, design notes, section 14) and the OTA
changed between the two, and no run has separated their shares. A smaller
s5, or s5 as a single NMOS at the
summing node's common mode, would lower the charge; neither has been
tried.

8 What is not verified
======================

The following were not simulated or are covered only in part.

* Only the OTA is drawn and extracted. The arrays, switches and the bias
  and clock generators are schematics with estimated wire loads, and no
  layout of the whole filter exists. The extraction holds capacitance
  only.
* The noise figure is an estimate from held phases, not a periodic noise
  analysis.
* THD is measured on the model in CI. On transistors it was run once at tt
  outside CI (``make thd``), and the frequency response on transistors
  only at tt (``make response``). The model leaves out the switches'
  charge when a phase ends, the likely source of the transistors' THD
  (section 7.1), so its THD at ss_cold, ss_hot and ff_hot is optimistic and has no
  transistor figure beside it.
* The crossings of supply, temperature and passives against transistors
  run outside CI (``make crossings``, doc/crossings.rst).
* Mismatch is run with 10 seeds on the DC gain and 20 on the tail current.
  Offset, settling and noise are not run over mismatch, although a tail
  error reaches the bottom current 2.2 times over (design notes, section
  16), and settling depends on that current.
* The tail trim row runs each seed at three reference currents and at the
  worst rounding of the code that its readings predict, with the DAC gain
  taken as (20 + code)/26. The mismatch of the DAC's bits moved the
  reading from the prediction by up to 0.23 points in the CI run, so a
  seed can reach its worst at another step of the code by about as much.
* The transistor records of THD and of the frequency response were made
  before the bias generator's cascodes and the trim held from 1.8 V and
  27 C, and have not been made again.
* Supply rejection, input common mode beyond +-0.1 V, clock frequencies
  other than 1 MHz, and charge injection in the model are not covered.
