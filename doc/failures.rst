.. ---------------------------------------------------------------------------
.. failures.rst   design failures met on the way, cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry names the failure as it was seen in simulation, its cause and the
fix that went in. The runs are schematic runs at the corner named.

1. Output network and core
--------------------------

1.1 Off drain rang at 1.6 GHz
   An AC run of the output network with one drain grounded (tt) put the off
   drain's resonance at 1.6 GHz instead of 2.44 GHz. The plate-to-substrate
   capacitance of a 4.9 pF DC block sat on the balun's inner node and made
   the arm capacitive. The blocks now have their bottom plates at vss or at
   the 50 ohm port, and the arm alone resonates at 2.69 GHz with 1.2 pF.

1.2 Switch current ramps to three times the supply current
   With shunt switches holding both bank nodes at vss, every bank bit acted as
   a capacitor to ground on each drain. Its charging current then did not
   return through the on switch against the tank current, and the on switch
   carried an 84 mA ramp at tt. The cascode alone dissipated 13 mW a side.
   The bank bits are now series-only and differential, with their switch
   nodes pulled to vss through 52 kohm when on and to vdd when off.

1.3 Drain bootstrap does not start
   With the cascode gate at vdd the cascode runs saturated, the drain peaks
   at 1.55 V (tt, code 8) and the p+/n-well diode needs 0.75 V of forward
   bias, so the peak node never rises above vdd. The amplifier settled at
   +0.9 dBm. A doubler on the switch gate drive (pa_pump) now puts about
   2 vdd behind the gate divider, so the gate starts near 1.45 vdd.

1.4 Doubler stuck near 1.5 V
   The doubler's hv nmos devices sat with their bodies at vss, and the body
   effect held their threshold near 0.9 V, so the pumped nodes never reached
   vdd. They are now lv nmos in isolated p-wells with bodies at their
   sources. No terminal pair sees more than vdd.

1.5 Isolation diodes stall the transient
   The kit's isolbox and the antenna diodes as p-well junctions in the
   doubler stopped the transient with a time step too small at 2 ns to 4 ns
   (tt). The doubler's p-well junctions are held as capacitance.

1.6 Gate bias still moving at 150 ns
   With 24 kohm to 60 kohm in the gate divider and 4 pF on the gate, the
   bias rose from 1.69 V at 100 ns to 1.85 V at 250 ns (tt). The divider
   resistances were halved and the gate capacitor cut to 3 pF.

1.7 Peak node pulled the gate down
   The diode's junction capacitance against a 0.6 pF hold coupled a quarter
   of the drain swing onto the peak node, so the diode hardly conducted at
   the crest and the peak node sat below the gate. A smaller diode (10 um by
   10 um) now works into a 1 pF hold.

2. Driver
---------

2.1 Pass gate wired with gate and source swapped
   The first driver's pass gate had its gate on the signal and its source on
   the supply, and gate_n did not switch. The pass gate was rewired.

2.2 Input latch fought the split
   Weak cross-coupled inverters between the two split nodes held one of them
   at 0.7 V of swing, and the outputs did not switch. The input latch was
   removed and the complement path now starts with a pass gate from the input.

2.3 Complement path too weak at slow_cold
   With one stage less than the true path, the complement path needed a
   fan-out of ten into its last stage, and gate_n swung only 0.61 V at
   slow_cold. Both paths now have four delay elements, the first of the
   complement path a pass gate.

3. Calibration path
-------------------

3.1 Slow detector start-up
   The detector bias was slew-limited at 5 uA and det still moved 1 mV at
   250 ns. The replica current is now 30 uA and the divider bias resistor
   10 kohm.

3.2 One RC could not meet both ripple and settling
   Ripple times time constant is fixed by the follower. A 1 pF hold is now
   followed by two 1 ns RC sections.

3.3 Offset depended on the last decision
   A NAND SR latch loaded the StrongARM outputs unequally, which gave a
   -5.4 mV offset that followed the previous result. Inverters now feed a NOR
   latch.

3.4 Floating tail coupled the holds
   A step on the now hold moved the best hold by 0.5 % of the step through
   the input pair. The tail is precharged with the latch.

3.5 Each strobe took 1.2 mV from both holds
   Trim units with series switches left their sources floating. The unit
   sources are precharged.

3.6 Trim units gated at logic level
   The tail pulled the trim gates through the external buffer (-8 mV at
   code 8). The units went back onto the inputs.

3.7 Offset sigma 4.15 mV
   A 12 um input pair and minimum-length latch devices gave 4.15 mV over 30
   samples. A 16 um by 0.5 um pair and 3 um by 0.3 um latch devices give
   2.67 mV.

4. Benches and measurement
--------------------------

4.1 Comparison in a control block
   ``let x = (a > b)`` in an ngspice control block redirects output to a file
   and loses the value. Control expressions use ``gt`` and ``lt``.

4.2 Harmonics lost by linear resampling
   Straight lines between ngspice's time points took 0.11 dB off the
   fundamental and 0.45 dB off the second harmonic at 16 points a period.
   The measurement resamples with cubic Hermite interpolation.

4.3 Floating load at 0 degrees
   The 3:1 load at a phase of 0 degrees left the output port without a DC
   path and the operating point failed. A 1 Mohm resistor holds it.

4.4 pi in a parameter expression
   ngspice does not know ``pi`` in ``.param`` expressions. The stability
   bench writes the number.

4.5 Logic pins powered before the supplies
   The bench's fixed code drove the buffers at vdd while the supplies were
   still at 0 V, and the operating point failed. The code sources ramp with
   the supplies.

4.6 Sweep mixed two bench versions
   Codes 0 to 3 of a sweep ran with one version of the fixed-code sources and
   codes 4 to 15 with another, because the files changed during the run. The
   sweep now fingerprints each run's cells and deck and fails codes that
   differ.

4.7 Output still rising at the end of a sweep run
   An early sweep gave +1.9 dBm at code 3 with the output swing still growing
   at 150 ns, because the cascode gate bias settled slowly. The bias divider
   was retuned (1.6), and 160 ns still leaves det moving by 8 mV to 12 mV
   between windows.
