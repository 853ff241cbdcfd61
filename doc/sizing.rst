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

With the gate at vdd the stack at slow drives the drain to only 1.41 V, so
the drain bootstrap alone cannot start (design run, ideal drive). The
start-up pump is kept, and the gate node is fed by the rectified drain peak
and the pump, each through its own resistor, and held by three sg13_lv
pmos diodes in series, each in its own n-well. The clamp holds the gate
near 1.55 V at slow and near 1.65 V at fast, where the switch node then
peaks at 1.42 V (signal path at code 8, design run). Two sg13_hv diodes were
tried first and held 1.75 V to 2.3 V, too soft for the fast corner. Three
lv nmos diodes held the same levels but put the whole gate voltage on the
top diode's body (doc/failures.rst, 1.11).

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
each corner for 160 ns with the whole amplifier, calibration path included,
and takes its figures over the last 40 periods. Its tables and plots are
doc/code_sweep_CORNER.csv and .png. The run used the final signal path and
detector, with the comparator's earlier trim units, which carry no signal
while the trim pins are held. The following table gives, at each corner,
the code of highest PAE and the figures there, the code of highest det, and
det's step to the neighbouring codes of the optimum.

.. list-table::
   :header-rows: 1

   * - Corner
     - PAE optimum
     - Pout there (dBm)
     - PAE there (%)
     - Drain at turn-on there (V)
     - det maximum
     - det to neighbours (mV)
     - Largest det drift (mV)
   * - tt
     - 7
     - 10.41
     - 23.8
     - 1.61
     - 0
     - 1.5, 1.8
     - 0.7
   * - slow
     - 10
     - 7.90
     - 19.0
     - 1.60
     - 8
     - 0.4, 0.9
     - 11.1
   * - slow_cold
     - 5
     - 9.40
     - 24.3
     - 1.63
     - 0
     - 3.0, 2.7
     - 10.4
   * - fast
     - 7
     - 11.92
     - 25.8
     - 1.56
     - 1
     - 1.0, 1.6
     - 0.2

The PAE optimum lies inside codes 1 to 14 at every corner and within two
codes of mid-scale at tt, but the PAE moves by only 0.5 to 1 point over the
whole range, and the output by 0.1 dB to 0.4 dB. No code brings the drain
within 0.1 vdd of vss at turn-on: it sits between 1.1 V and 1.9 V at every
code and corner, because the core presents about twice the capacitance
that zero-voltage switching needs (section 2). det between the optimum and
its neighbours is 0.4 mV to 3 mV, below three times the trimmed offset plus
three sigma of noise, and at slow and slow_cold det still drifts by about
10 mV between the last two windows at 160 ns, so the sweep is not settled
there. det peaks two or more codes away from the PAE optimum at every corner
(finding 4). The fast corner's codes 4 to 11 timed out on the first pass on
a loaded machine and were run again alone.
The sweep was run with the pulse drive and the tolerances that section 4
replaced, and has not been run again since.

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
