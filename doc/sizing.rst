.. ---------------------------------------------------------------------------
.. sizing.rst   output network, switch stack and cascode bias sizing
.. ---------------------------------------------------------------------------

Sizing of the stack and output network
======================================

1. Output network
-----------------

The lattice balun and separate tank inductor of the first circuit were
replaced by a transformer balun whose primary lies across the drains and
also serves as the tank inductor. The runs in this section are design runs
with ideal switches (a voltage-controlled switch of fixed on-resistance,
5 ps edges), outside CI, with every inductor a Q 15 series-resistance model
at the corner's lspread, 6 nH chokes and a 50 ohm load (script
``sweep/design_runs/ideal_network.py``). They set the network before any
transistor was resized.

The following table compares the two balun forms at slow (1.08 V, lspread
1.03) with 5 ohm switches and 0.8 pF on each drain.

.. list-table::
   :header-rows: 1

   * - Network
     - Pout (dBm)
     - Supply (mW)
     - Drain efficiency (%)
     - Drain at turn-on (V)
   * - Lattice balun, 6.5 nH tank (first circuit)
     - 11.86
     - 35.22
     - 43.5
     - 0.28
   * - Transformer, primary 6.5 nH, turns ratio 1.6, coupling 0.75
     - 11.11
     - 24.34
     - 53.0
     - -0.21

The transformer was kept. Its coupling factor (0.75) and inter-winding
capacitance (25 fF in these runs, 40 fF at each hot end in the cell) are
assumed values, not kit data. In the
same runs at 7 ohm a turns ratio of 1.3 gave 11.4 dBm at 51.7 % against
10.6 dBm at 49.3 % for 1.6, so 1.3 was chosen for output margin. With ideal
7 ohm switches the network reaches zero-voltage switching with about 0.85 pF
on each drain, and draws 30 mW to 34 mW at tt.

1.1 Drain chokes
~~~~~~~~~~~~~~~~

Each drain choke is modelled as an octagonal spiral on TopMetal2, the kit's
thickest metal (3 um), with a fixed trace of 15 um, a space of 2.1 um (the
minimum of the kit's inductor cell) and an inner diameter half the outer.
The turns follow from the inductance through the modified Wheeler
expression for an octagon, L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho), from
Mohan and others, "Simple accurate expressions for planar spiral
inductances" (IEEE JSSC, 1999). Their current-sheet expression agrees
within 1.2 % from 6 nH to 12 nH. The winding's length is n times the
octagon perimeter at the mean diameter (3.314 d_avg). The DC resistance
adds that length at the TopMetal2 sheet resistance (11 mohm per square, a
line width delta of -0.14 um), a TopMetal1 crossing of the winding's width
at 18 mohm per square, and a 7 by 7 TopVia2 array at each end of it at
1.1 ohm a via. These target values and the sheet's temperature coefficient
of 3800 ppm/K come from the SG13G2 Process Specification, sections 2.13
and 2.14, measured at 27 C (section 1.2).

.. list-table::
   :header-rows: 1

   * - Inductance
     - Turns
     - Outer diameter
     - Length on TopMetal2
     - DC resistance at 27 C
   * - 6 nH
     - 4.53
     - 301 um
     - 3.39 mm
     - 2.68 ohm
   * - 8 nH
     - 4.98
     - 332 um
     - 4.11 mm
     - 3.23 ohm
   * - 10 nH
     - 5.36
     - 358 um
     - 4.77 mm
     - 3.72 ohm
   * - 12 nH
     - 5.69
     - 381 um
     - 5.39 mm
     - 4.19 ohm

From 4 nH to 16 nH the resistance follows 2.682 ohm times (L / 6 nH) to the
power 0.643 within 0.4 %, and the model ``pa_inductor`` uses that form. At
6 nH the winding gives 2.68 ohm at tt, 3.27 ohm at slow (85 C) and 2.20 ohm
at -20 C, against the 6.1 ohm to 6.3 ohm that the series Q 15 model held
down to DC. The model puts that resistance in series with the inductance
and a branch of an inductor across a resistor, with its corner at 3 f0,
which carries the rest of the resistance at f0. The branch resistor's
temperature terms are solved so that Q stays 15 at -20 C, 27 C and 85 C,
and the inductance at f0 then moves by 0.4 % or less from 27 C. The metal's
process spread (7.5 to 14.5 mohm per square) and the spiral's capacitance
are not in the model.

2. Switch stack
---------------

A second set of design runs used the kit's devices for the stack, with ideal
gate drive (30 ps edges through 2 ohm) and an ideal DC cascode gate, in the
transformer network (script ``sweep/design_runs/stack_probe.py``, outside
CI). Every stack tried lost about half of the ideal-switch efficiency. At
slow, 320 um of sg13_lv_nmos under 640 um of sg13_hv_nmos with a 1.8 V gate
gives 9.5 dBm and 26 % drain efficiency, and the stack itself dissipates
19 mW of the 34 mW drawn. A phase-resolved split of one half shows where
the loss sits.

.. list-table::
   :header-rows: 1

   * - Part of the period
     - Cascode loss (mW)
     - Switch loss (mW)
   * - Switch on, current rising to 40 mA
     - 2.8
     - 0.7
   * - Turn-off, choke current charging the switch node through the cascode
     - 2.6
     - 0.6
   * - Drain falling, switch node discharging into the drain
     - -0.2
     - 0.9

The cascode's channel and gate capacitance at the switch node (about 0.9 pF
in that run) are charged through its channel on every cycle, and the on
cascode measures about 9 ohm at slow (4.3 kohm um at 1.7 V of gate). A wider
cascode lowers the first entry and raises the second, and a higher gate
moves the switch node up and raises both. Coupling a fraction alpha of the
drain onto the gate (0.25 and 0.5, with the network retuned for its load)
lowered the efficiency in every case tried. The following table gives the
best points of a sweep at slow (lv width, hv width, gate, fixed drain
capacitance, turns ratio, choke).

.. list-table::
   :header-rows: 1

   * - lv (um)
     - hv (um)
     - Gate (V)
     - Fixed C (pF)
     - Pout (dBm)
     - Drain efficiency (%)
     - Drain at turn-on (V)
   * - 480
     - 640
     - 1.65
     - 0.6
     - 9.73
     - 29.2
     - 1.23
   * - 480
     - 480
     - 1.8
     - 0.3
     - 9.77
     - 28.0
     - 0.78
   * - 320
     - 640
     - 1.8
     - 0.3
     - 9.49
     - 26.2
     - 0.97
   * - 320
     - 640
     - 1.5
     - 0.3
     - 8.75
     - 27.3
     - 0.97

The efficiency optimum of the real stack lies away from zero-voltage
switching. Lowering the fixed capacitance brings the drain at turn-on down
to 0.5 V to 0.6 V, but the drain then stalls at the switch node's level
while the cascode hands its charge back, and the efficiency falls by 2 to 3
points. The width table at slow is therefore the following. The lv switch
was held at 320 um because 400 um put the driver at 6.9 mW at tt with its
first 56 um final stage.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Value
   * - Stack on-resistance at slow
     - 7 ohm or less
     - about 9 ohm (2.8 ohm lv, about 6 ohm cascode at a 1.6 V gate), not met
   * - Drain capacitance
     - what zero-voltage switching needs
     - 0.35 pF fixed, bank 0.13 pF to 0.34 pF, stack and wiring; ring at
       1.86 GHz at code 8 (tank bench, tt), below f0
   * - Bank ratio
     - 2 or more, aim 3
     - 2.49 at tt (bank bench)
   * - Driver at tt
     - 6 mW or less
     - 5.99 mW into the switch gates alone (driver bench, 84 um final
       pmos, no input latch); the pump's load adds to it in cal

The remaining levers at slow were bounded on the whole signal path (driver,
core with bank and pump, chokes, balun and load, code 8, 150 ns, last 40
periods, script ``sweep/design_runs/signal_path.py``). Each row replaces
one part by an ideal element, so these are design runs and sign nothing off.

.. list-table::
   :header-rows: 1

   * - Signal path at slow, code 8
     - Pout (dBm)
     - PAE (%)
     - Drain at turn-on (V)
   * - As built
     - 7.58
     - 18.8
     - 1.41
   * - Cascode gate held at 1.7 V
     - 8.20
     - 20.1
     - 1.61
   * - Cascode gate held at 1.9 V
     - 7.96
     - 17.5
     - 1.70
   * - Ideal drive (30 ps edges through 2 ohm)
     - 8.53
     - 24.5 (no driver)
     - 1.28
   * - Ideal drive, cascode gate at 1.9 V
     - 8.84
     - 22.2 (no driver)
     - 1.54
   * - Bank at half size, no fixed drain capacitor
     - 7.06
     - 15.6
     - 0.99
   * - Cascode gate following the switch gate, 0.4 of its swing
     - 8.69
     - 23.3
     - 1.48
   * - Cascode gate following the switch gate, 0.8 of its swing
     - 9.33
     - 26.3
     - 1.56

Only a cascode gate that follows the switch gate reaches the output row,
because it lowers the cascode's resistance while it conducts and keeps the
switch node low while it is off (1.10 V in place of 1.42 V at fast). The
ideal source that does it delivers the gate's charge for free. A coupling
capacitor from the switch gate that does the same (1.5 pF to 5 pF behind
10 kohm) doubles the driver's supply at fast and stops the start-up at slow
(doc/failures.rst, 1.18), so it was not built.

The stack bench (``signoff sim signoff/lastune.toml stack``, schematic)
measures the core as the network sees it. Both switches are driven with
40 ps edges through 5 ohm, the bank is held at code 8, and each drain is
forced to the ideal current-mode waveform, a half-sine of peak pi vdd
(capped at 3.4 V) while its switch is off and zero while it is on. The
fundamental of drain_p's current against its voltage over the last 40
periods of 200 ns gives the effective capacitance and conductance at f0.
The following table gives the figures at each corner that finished.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drain peak (V)
     - Capacitance (pF)
     - Conductance (mS)
     - Power into one drain (mW)
     - Cascode gate (V)
     - Switch node peak (V)
   * - tt
     - 3.40
     - 1.70
     - 6.70
     - 14.8
     - 1.65
     - 1.50
   * - slow
     - 3.39
     - 1.59
     - 6.40
     - 13.9
     - 1.62
     - 1.32
   * - fast
     - 3.40
     - 1.79
     - 7.06
     - 15.5
     - 1.65
     - 1.66

The core at code 8 presents about twice the 0.85 pF a drain at which the
network reaches zero-voltage switching with ideal switches (section 1), and
a conductance near the load's own (about 8.7 mS a drain). This is why no
code switches at zero voltage and why the efficiency of every stack tried
stays near half of the ideal switch's. At fast the forced 3.4 V peak puts
the switch node at 1.66 V, above its rating, while in the amplifier the
drain peaks near 3.0 V and the switch node at 1.42 V. At slow_cold the run
did not finish within the bench's 10 minutes.

3. Cascode gate bias
--------------------

Each cascode gate takes its bias from its own core's drains. A
cross-coupled doubler (``pa_lift``) couples each drain's swing through
1 pF onto a node that an hv nmos clamps to vdd, and an hv pmos switched by
the opposite phase passes its crest to the lift node with no diode drop.
Lift then sits near vdd plus about 0.8 of the drain's swing, and feeds
each gate through 20 kohm into a 3 pF hold. A shunt clamp sets the gate's
level. Two 0.5 um sg13_lv pmos sense the gate through 200 kohm and turn on
a 200 um sg13_hv nmos shunt, so the level moves little with the lift's
current. For equal current the clamp sits about 0.13 V lower at fast than
at slow (DC runs of the clamp alone), and this sets the gate window.

The start-up pump on the switch gate drive stays, but now reaches the gate
through an lv pmos switch whose gate is the lift node. The switch opens
once lift is within about 0.4 V of the pump's output, and in steady state
the pump's resistor carries no current. Its gate takes lift through
100 kohm and is held within one diode drop of the pump's output, because
lift can stand well above that output while the drive starts or stops. The following table gives the DC
current of each path into the gate (startup bench at 250 ns in ``signoff
run signoff/lastune.toml``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate (V)
     - From lift (uA)
     - From the pump (uA)
     - Settled (ns)
   * - tt
     - 1.61
     - 40.6
     - 0.19
     - 65
   * - slow
     - 1.65
     - 16.4
     - 0.04
     - 160
   * - slow_cold
     - 1.87
     - 17.7
     - 0.03
     - 165
   * - fast
     - 1.50
     - 68.9
     - 0.05
     - 50

A signal-path design run with the pump's path cut by an ideal switch at
150 ns gives +9.156 dBm in both runs at slow, code 8, and +12.94 dBm in
both at fast, code 0 (300 ns runs on the final cells), so the pump only
starts the gate. At fast, code 0, the switch node then peaks at 1.43 V with
the gate at 1.50 V, against 1.68 V with the gate at 1.66 V held by the
earlier diode clamp and the well on its resistor.

The following were tried first and failed (doc/failures.rst, 1.19 to 1.23).
A doubler referenced to vdd on the kit's p+/n-well diodes did not pump,
because that diode carries about 8 kohm in series forward (39 uA at 1 V for
5 um by 5 um). On diode-connected sg13_hv pmos the same doubler gave
1.55 V at slow and a two-stage ladder 1.46 V, since each diode dropped
0.65 V to 0.75 V. The cross-coupled doubler with 4 um nmos and 8 um pmos
let its clamped nodes sag to 0.77 V, and with a lower lift resistor the
loop fell into its low state (gate 1.30 V at slow), because a lower gate
gives a smaller swing and a lower lift. A clamp with a sharper knee (sense
current under 1 uA) lost the slow-to-fast step, since the hot shunt's
subthreshold leakage then dominates.

The isolated well's deep n-well now hangs on 20 kohm. The following table
gives the stack bench (core at code 8, drains forced to the tuned
half-sine, run by hand on the schematic) at slow for the landed core, the
same core with only the well changed, and the final core, and the final
core at the other corners.

.. list-table::
   :header-rows: 1

   * - Core
     - Corner
     - Capacitance (pF)
     - Conductance (mS)
     - Stack loss (mW)
   * - As landed
     - slow
     - 1.59
     - 6.40
     - 13.9
   * - Deep n-well on 20 kohm
     - slow
     - 1.35
     - 4.05
     - 9.0
   * - Final (384 um under 768 um, lift)
     - slow
     - 1.77
     - 6.30
     - 13.4
   * - Final
     - tt
     - 1.78
     - 6.24
     - 13.8
   * - Final
     - slow_cold
     - 1.88
     - 6.76
     - 14.3
   * - Final
     - fast
     - 1.79
     - 6.22
     - 14.0

The well's resistor takes 0.24 pF and 2.35 mS off each drain. The wider
stack and the lift's 1 pF coupling capacitors then add more than that
back, which the output at slow pays for (section 7). Over power-up
(startup bench) and over the whole cal run the p-well to deep n-well
junction and the deep n-well to substrate junction stay within 30 mV of
zero bias at every corner, and over the stop events at fast (the stop deck
of the stress bench run by hand with the same measures) within 4 mV.

4. Time step
------------

The signal path alone (driver, core, chokes, balun and load) at code 8 and
tt (design run, 150 ns, last 40 periods) gave 10.18 dBm with a maximum time
step of 1 ps, 2 ps, 4 ps and 8 ps, all within 0.01 dB. ngspice cuts trtol
from 7 to 1 when XSPICE devices are present, so the cal and stress decks,
which hold the logic's bridges, keep trtol 7 with ``.option xtrtol=7``. That
alone made the cal deck 2.2 times faster for 0.003 dB of Pout.

The load of the transistor models takes about 90 % of a whole-amplifier run,
and a run costs about 2 ms of CPU per Newton iteration whatever the step, so
the iteration count is the figure to cut. A pulse source at rf_in sets four
breakpoints a period, and ngspice shortens the step after each of them. The
benches now drive rf_in from benches/rf.inc, a tanh of a sine through 50 ohm
with 24 ps edges (10 % to 90 %) and no breakpoint. The sweep deck (whole
amplifier with the calibration path, code 8, tt, 100 ns, Pout over the last
40 periods, det over the last 16 ns) was run with each setting, side by side
on a loaded machine, against a 1 ps maximum step with each drive. The
following table gives the results.

.. list-table::
   :header-rows: 1

   * - Drive
     - Step
     - Tolerances
     - Time points
     - Iterations
     - Pout (dBm)
     - det (V)
   * - pulse
     - 1 ps
     - default
     - 102980
     - 296124
     - 10.360
     - 0.7444
   * - pulse
     - 8 ps
     - default
     - 16272
     - 57342
     - 10.355
     - 0.7439
   * - tanh
     - 1 ps
     - default
     - 100011
     - 287852
     - not written
     - 0.7446
   * - tanh
     - 8 ps
     - default
     - 13399
     - 50976
     - 10.349
     - 0.7425
   * - tanh
     - 16 ps
     - default
     - 10855
     - 54302
     - 10.361
     - 0.7423
   * - tanh
     - 16 ps
     - trtol 15
     - 7813
     - not read
     - 10.336
     - 0.7360
   * - tanh
     - 16 ps
     - abstol 10 nA, vntol 0.1 mV
     - 10895
     - 48409
     - 10.368
     - 0.7441
   * - tanh
     - 8 ps
     - abstol 10 nA, vntol 0.1 mV
     - 13426
     - 45553
     - 10.356
     - 0.7448

A longer step takes more iterations a point, so 16 ps saves nothing, and
trtol 15 costs 8 mV of det. The tanh drive with an 8 ps step, abstol 10 nA
and vntol 0.1 mV takes 21 % fewer iterations than the pulse drive did, and
stays within 0.004 dB of Pout and 0.2 mV of det of the 1 ps runs (the 1 ps
tanh run wrote no waveform, so its Pout is not read). The cal, stability,
start-up, sweep and both stress decks use these settings. The stress figure
is a peak read at the time points, and a sine of f0 read at 8 ps steps peaks
at most 0.2 % low, less where the truncation error shortens the step near a
crest.

The offset bench (track-and-hold pair and comparator, reltol 1e-4) gave the
same bisection result with trap integration as with gear on three mismatch
samples at tt (-6.41 mV, -9.84 mV and -10.16 mV) in 68 s against 100 s of CPU
a sample, so it runs with trap. Its droop figure moved from -0.12 mV to
-0.08 mV. reltol 1e-3 ran in 40 s but moved two of the three offsets by one
step of the bisection and turned the droop's sign, so reltol stays at 1e-4.

The benches were also shortened where the figure allows it. The stability
runs stop the input after 250 periods (112.5 ns) rather than 400, the
start-up runs take their settled values at 250 ns (about 100 ns after the
slowest corner settles) rather than 300 ns, cal stops 40 ns after done rather than
60 ns, and the offset bisection takes 7 steps (0.6 mV) rather than 8. The
comparator's 31 trim units that are never switched on are one device in the
schematic. The stress search run starts as the cal deck does (RF input at
10 ns, en at 30 ns), so it follows the cal's search at fast. The whole
``signoff run signoff/lastune.toml`` then took 46 minutes and 225 CPU minutes
on 8 cores (working tree, nothing else running), against 64 minutes and 330
CPU minutes for CI's run of the previous state. By the wall time of its
runs, cal took about 91 minutes (18 to 30 a corner), stability 52, stress 38
(search run 30), offset 27 and start-up 25.

5. Code dependence
------------------

The code sweep (``make sweep``, schematic) holds each of the 16 codes at
each corner for 300 ns with the whole amplifier, calibration path included,
and takes its figures over the last 40 periods. Its tables and plots are
doc/code_sweep_CORNER.csv and .png. The gate settles within about 220 ns at
slow, code 8 (a 480 ns run of the same deck), so det drift, the change of
det between the last two 40-period windows, is below 0.07 mV at every code
and corner. The run used the repaired core, driver and chokes with the
benches' present drive and tolerances, and the comparator's trim pins held.
The following table gives, at each corner, the code of highest PAE and the
figures there, the code of highest det, and det's step to the neighbouring
code.

.. list-table::
   :header-rows: 1

   * - Corner
     - PAE optimum
     - Pout there (dBm)
     - PAE there (%)
     - Drain at turn-on there (V)
     - det maximum
     - det to code 1 (mV)
     - PAE over the range (%)
     - Largest det drift (mV)
   * - tt
     - 0
     - 11.46
     - 28.06
     - 1.42
     - 0
     - 3.4
     - 26.38 to 28.06
     - 0.001
   * - slow
     - 0
     - 9.23
     - 23.75
     - 1.30
     - 0
     - 2.3
     - 21.95 to 23.75
     - 0.020
   * - slow_cold
     - 0
     - 10.48
     - 27.67
     - 1.39
     - 0
     - 4.2
     - 25.13 to 27.67
     - 0.029
   * - fast
     - 0
     - 12.77
     - 30.01
     - 1.47
     - 0
     - 1.6
     - 28.85 to 30.01
     - 0.066

Pout and PAE fall monotonically from code 0 to code 15 at every corner, so
the PAE optimum and det's maximum coincide at code 0 everywhere. The output
falls by 0.31 dB to 0.50 dB over the range and the PAE by 1.2 to 2.5
points. At fast the PAE of codes 0 and 1 differs by 0.006 points, and det
rises by 0.3 mV from code 1 to code 2, the only step against the trend in
the four sweeps. No code brings the drain near vss at turn-on. It sits
between 1.30 V and 1.90 V over the codes and corners and falls toward
lower codes, so zero-voltage switching would need less capacitance than
code 0 gives.

The trim bench over 30 mismatch samples at tt leaves a residual of +0.51 mV
mean and 0.26 mV sigma (worst +0.96 mV), so a code must beat the best by
about 1.3 mV to be taken at three sigma. det's step from code 0 to code 1
clears that at every corner, by 0.3 mV at fast, where the PAE of the two
codes differs by 0.006 points. The noise of the detector, the holds and the
comparator is not measured yet, so the comparison with three sigma of noise
is still open (signoff/pending, det_resolution).

The fixed drain capacitor (XCFX, 0.1 pF a drain) was removed in design runs
of the same deck (``sweep/design_runs/held_codes.py``, codes 0, 3, 6, 9, 12
and 15 at tt and slow, codes 0, 3 and 6 at slow_cold and fast) to see
whether the optimum can be moved toward mid-scale. The following table
compares each corner's best code of that variant with code 0 of the landed
circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Landed, code 0: Pout (dBm), PAE (%)
     - XCFX removed, code 0: Pout (dBm), PAE (%)
     - XCFX removed, code 3: Pout (dBm), PAE (%)
   * - tt
     - 11.46, 28.06
     - 11.51, 27.84
     - 11.46, 27.90
   * - slow
     - 9.23, 23.75
     - 9.25, 23.41
     - 9.19, 23.42
   * - slow_cold
     - 10.48, 27.67
     - 10.56, 27.66
     - 10.47, 27.45
   * - fast
     - 12.77, 30.01
     - 12.83, 29.75
     - 12.78, 29.87

Without XCFX the PAE peaks near code 3 at tt and slow and between codes 3
and 6 at fast, while det still peaks at code 0 at every corner. The best
PAE of the variant is 0.16 points lower at tt, 0.33 at slow and 0.14 at
fast than the landed circuit's code 0, and equal at slow_cold. Code 3
carries about the same total capacitance as code 0 with XCFX, but as two
bank bits switched on. An on bit adds its series switch's resistance (Q of
18 to 23 in the bank bench), while the fixed MIM capacitor adds almost
none. The fixed part therefore stays. The tt optimum cannot be moved toward
mid-scale without turning fixed capacitance into lossier bank capacitance,
which costs PAE at three of the four corners and separates det's maximum
from the PAE optimum.

6. Rail damping
---------------

Each supply reaches the die through 1 nH and 0.2 ohm of package (benches,
supply.inc). With the on-chip decoupling alone (16.8 pF on vdd_pa, 8.4 pF on
vdd_drv, 2.4 pF on vdd_aux) the rails resonate at 1.2 GHz, 1.7 GHz and
3.2 GHz with a peak impedance of 290 ohm, 580 ohm and 1870 ohm (AC of the rail
with ideal elements). A second decap behind a resistor close to the rail's
own impedance damps the resonance. The following table gives the peak
impedance against the damping resistor for the chosen decaps.

.. list-table::
   :header-rows: 1

   * - Rail
     - Decap
     - Damping decap
     - 2 ohm
     - 5 ohm
     - 8 ohm
     - 12 ohm
     - 20 ohm
   * - vdd_pa
     - 16.8 pF
     - 40 pF
     - 15.7
     - 9.3
     - 9.5
     - 12.4
     - 19.2
   * - vdd_drv
     - 8.4 pF
     - 20 pF
     - 30.4
     - 15.7
     - 13.0
     - 14.1
     - 20.4
   * - vdd_aux
     - 2.4 pF
     - 10 pF
     - 54.6
     - 25.8
     - 19.0
     - 16.8
     - 21.3

The damping branches use the kit's parts: four, two and one 75 um MIM
squares (33.6 pF, 16.8 pF and 8.4 pF) behind rsil resistors of 5.0 ohm,
8.6 ohm and 12.8 ohm (typical, measured by an operating point). The stop
deck at fast (code 8, RF stopping and restarting, en falling; design run of
benches/stress_stop.sp with the rails saved) gave these rail extremes after
en rose.

.. list-table::
   :header-rows: 1

   * - Rail
     - Undamped (V)
     - Damped (V)
   * - vdd_pa
     - 0.97 to 1.49
     - 1.04 to 1.38
   * - vdd_drv
     - 1.21 to 1.46
     - 1.28 to 1.38
   * - vdd_aux
     - 1.14 to 1.52
     - 1.27 to 1.35

The bank's code inverters take their input from vdd_aux and their supply
from vdd_pa, so the aux overshoot had set the stress figure (0.99 of the
1.6 V rating across the MSB inverter's pmos).

7. Signal path at slow
----------------------

The repairs were made one at a time on the signal path (driver, core,
chokes, balun and load) at slow, code 8, in design runs without the
calibration path (script ``sweep/design_runs/signal_path.py``). The first
two rows ran 150 ns and the rest 400 ns, because the lift-fed gate takes
about 200 ns to settle there. The following table gives the steps.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Pout (dBm)
     - PAE (%)
     - Drain efficiency (%)
     - Drain at turn-on (V)
   * - As landed
     - 7.96
     - 19.1
     - 22.7
     - 1.53
   * - Deep n-well on 20 kohm
     - 8.41
     - 22.1
     - 26.5
     - 1.27
   * - Chokes on their own DC resistance, lift-fed gate
     - 8.91
     - 24.4
     - 29.1
     - 1.60
   * - Driver at 52 % to 54 % duty
     - 8.54
     - 24.6
     - 30.1
     - 1.36
   * - lv hand-over switch, 20 kohm lift resistor
     - 8.59
     - 24.6
     - 30.0
     - 1.37

The driver's duty fix trades output for efficiency on this core, as the
ideal-drive runs of the plan predicted (higher duty gives more output and
less efficiency). The remaining levers were then priced one at a time
against the last row, which gives the following width table.

.. list-table::
   :header-rows: 1

   * - Lever
     - Pout (dBm)
     - PAE (%)
     - Driver (mW)
   * - None (320 um under 640 um, turns ratio 1.3, 6 nH chokes)
     - 8.59
     - 24.6
     - 5.07
   * - Gate 0.1 V higher (0.3 um clamp sense)
     - 8.74
     - 24.5
     - 5.11
   * - Chokes of 8 nH at their derived resistance (250 ns runs)
     - -0.08 dB
     - +0.14
     -
   * - Chokes of 10 nH (250 ns runs)
     - -0.19 dB
     - -0.23
     -
   * - Turns ratio 1.15
     - 8.73
     - 24.0
     - 5.04
   * - Turns ratio 1.45
     - 8.20
     - 23.7
     - 5.09
   * - Switch and cascode 1.2 times wider, wfinal 100u
     - 8.88
     - 23.8
     - 5.79
   * - Switch and cascode 0.8 times as wide, wfinal 67u
     - 8.01
     - 24.5
     - 4.30
   * - Width 1.2 times and turns ratio 1.15
     - 9.16
     - 23.8
     - 5.76

No lever raises both the output and the PAE. The raised gate also brings
the switch node at fast, code 0, to 1.52 V and the start-up at slow to
175 ns, so it was not taken. The last row was taken, because it is the only
one that reaches the specification's output at slow. It draws 50.3 mW at tt
on the signal path at code 0 (41.8 mW amplifier, 8.5 mW driver), inside the
55 mW row. It costs 0.8 points of PAE at slow. In cal the search settles
on code 4 at slow with +9.13 dBm and 23.5 % PAE, and with the two-code
climb on code 0 with +9.23 dBm and 23.75 % (section 5). Neither the
+9.5 dBm nor the 28 % PAE aimed at before extraction is reached, and the
PAE at slow stays under the specification's 25 % on the schematic.

The wider stack's on-resistance was measured by an operating point of one
switch and its cascode (script ``sweep/design_runs/stack_ron.py``), with
the switch gate at vdd, the cascode gate at the level that cal prints
(1.60 V, 1.66 V, 1.86 V and 1.50 V) and 0.1 V on the drain. With the
cascode as the two 16-finger devices that are drawn (doc/layout.rst,
section 2.1) the stack measures 5.33 ohm at tt, 7.005 ohm at slow,
4.53 ohm at slow_cold and 4.43 ohm at fast, so it misses the 7 ohm target
at slow by 0.005 ohm (signoff/pending, stack_ron).

