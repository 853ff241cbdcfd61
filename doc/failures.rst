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

1.8 Bootstrap still cannot start on the retuned network
   With the cascode gate at vdd the real stack in the transformer network
   drives the drain to only 1.41 V at slow (design run, ideal drive), so the
   rectified peak stays below the gate. The start-up pump was kept.

1.9 Pump too weak at slow
   The pump's hv pmos output switches had only vdd of overdrive against a
   threshold near 0.75 V at ss, and the isolated wells of both cascodes
   hung on its output. The boost reached 1.2 V at slow after 150 ns and the
   amplifier never started (+3.6 dBm). The switches are now lv pmos, the
   pump caps and nmos are larger, and the cascode wells sit on vdd. The
   gate now settles within 150 ns at slow.

1.10 Gate clamp from hv diodes too soft
   Two sg13_hv diodes in series held 1.75 V to 2.3 V over the corners and
   currents of interest. Three sg13_lv diodes hold 1.55 V at slow and
   1.7 V at fast.

1.11 Gate clamp overstressed its own diode
   The first clamp was three sg13_lv nmos diodes with their bodies at vss.
   The stress bench at fast put 1.96 V between the top diode's gate and
   body (1.22 of its rating), because that diode carries the whole gate
   voltage on its body. The clamp is now three lv pmos diodes, each with its
   n-well at its own source.

1.12 Real stack far below the ideal switch
   Every stack tried in the transformer network at slow, with ideal drive
   and an ideal cascode gate, reached 20 % to 30 % drain efficiency against
   49 % for an ideal 7 ohm switch. The cascode's channel and gate
   capacitance at the switch node are charged through its channel on every
   cycle, and the on cascode measures about 9 ohm at slow. Wider, narrower,
   higher gates and an alpha of 0.25 or 0.5 were tried (doc/sizing.rst,
   section 2). Not fixed.

1.13 Drive too slow at slow for a switching waveform
   In the whole circuit at slow and code 8 the switch gate swings as a near
   sine with about 110 ps edges (10 % to 90 %), and the drain peaks at only
   1.7 vdd. The driver's final stage was widened from 56 um to 84 um of
   pmos, which gained 0.8 dB at slow, and 6.3 mW at tt is the price. Ideal
   drive still gave 0.95 dB more on the signal path at code 8 (design run).
   Dropping the weak latch between the final stage's inputs, a 2/3 final
   nmos and a head ten times the final pmos then gave 0.38 dB more at slow
   for 5.99 mW at tt (driver bench), and 0.57 dB of the gap remains. A
   wider final stage alone loses output, because the pre-stage cannot drive
   it (2.8). Not fixed.

1.14 Bank moves the slow corner little
   With the drive and stack above, the whole range of codes moves the output
   at slow by 0.34 dB and the PAE by 1.3 points (design run, fixed code),
   because the drain is not resonance-dominated.

1.15 Bank ratio of 1.3
   The first bank's k = 0.6 divider made its fixed part three times its
   span. The divider was removed and each bit got shunt switches to vss
   (bank bench). The first sizing (56 um series, 14 um shunts, 200 kohm
   node resistors a unit) still gave 2.24 at tt, because the off node
   carried the switch's large-signal capacitance plus the shunts, plate and
   resistor parasitics. Sizing the switches down to Q 23 at slow_cold gives
   2.49. A gate rail above vdd would reach 3 and is not built.

1.16 Bank gate bounce at fast
   The off gate of a bank switch bounced from -0.23 V to +0.16 V through
   the hv overlap and put 1.56 V on the lv gate driver's pmos. The gate
   drivers are three times stronger, and the stress bench reads 0.92 of
   the rating there.

1.17 Bank bias too slow to follow a code step
   A fixed 100 kohm and 300 kohm off-bias divider settled the MSB's nodes
   in about 90 ns, past the 30 ns code settle. The bias resistors scale as
   one over the bit's weight (about 18 ns).

1.18 Output at slow still 1.4 dB short (third attempt)
   The signal path alone at slow and code 8 (design runs,
   ``sweep/design_runs/signal_path.py``) gives +7.58 dBm and 18.8 % PAE.
   Each lever was bounded with an ideal element in its place. An ideal
   1.7 V cascode gate gives +8.20 dBm and 1.9 V gives +7.96 dBm, ideal
   drive gives +8.53 dBm, and both together +8.84 dBm. Halving the bank
   and dropping the fixed drain capacitance lowers the drain at turn-on
   from 1.41 V to 0.99 V but costs 0.5 dB. A cascode gate that follows the
   switch gate (an ideal source adding 0.8 of the switch gate's swing)
   gives +9.33 dBm and 26.3 % PAE, but a capacitor from the switch gate
   that does the same doubles the driver's supply at fast (10.5 mW to
   21 mW) and stops the start-up at slow, because the pump loses its swing.
   A cascode gate coupled from the other drain (0.3 pF and 0.6 pF) gave
   +6.36 dBm and +7.71 dBm, because the own drain reaches the gate through
   the cascode's gate capacitance more strongly. The stack bench puts the
   cause in numbers: with the drain driven by the ideal half-sine at slow,
   the core at code 8 presents 1.59 pF and 6.4 mS at f0, about twice the
   capacitance that the network needs for zero-voltage switching and a
   conductance near the load's own. The row stays open with its best
   figure (signoff/pending).

1.19 Search runs to the end of the range at tt (third attempt)
   The first circuit's bank moved det by 8.7 mV over all codes, and the
   retuned circuit's output falls monotonically from code 0 to code 15 at
   tt, so the search takes 9 steps and settles on code 0. With the bank
   halved and the fixed drain capacitance removed (design runs), the output
   at tt rises from code 0 to code 15 instead (+10.46 dBm, +10.54 dBm,
   +10.56 dBm at codes 0, 8 and 15), so a bank between the two would put the
   output's maximum inside the range. The output would then change by under
   0.05 dB between neighbouring codes, far below the detector's resolution
   (design-review finding 22), and the search would stop on noise rather
   than on the optimum. The row stayed open until the two-code climb
   (3.13) met it with 5 steps at tt.

1.20 Doubler on the kit's p+/n-well diodes did not pump
   A doubler from the drain, referenced to vdd, was first built on two
   5 um by 5 um dpantenna diodes. Its clamped node followed the drain down
   to 0.06 V instead of stopping one drop below vdd (slow, code 8, design
   run). The kit's model of that diode carries about 8 kohm in series in
   the forward direction (39 uA at 1 V), since it is written for reverse
   bias. The rectifiers are now MOS switches.

1.21 Diode-connected hv pmos dropped 0.7 V a stage
   The same doubler on diode-connected sg13_hv pmos, each body at its
   cathode, gave 1.55 V at slow with the gate at 1.54 V, and a two-stage
   ladder driven by both drains gave 1.46 V and was still charging at
   150 ns. Each diode dropped 0.65 V to 0.75 V at the drain's crest. The
   lift is now a cross-coupled doubler whose switches are driven by the
   opposite phase, with no diode drop.

1.22 Lift too weak, then collapsed
   With 4 um nmos and 8 um pmos and 0.3 pF coupling, the lift's clamped
   nodes sagged to 0.77 V instead of vdd and lift reached 1.69 V at slow
   after 300 ns. Lowering its resistor to the gate to draw more current
   pulled the gate down to 1.30 V, because a lower gate gives a smaller
   drain swing and so a lower lift. The devices are now 20 um and 40 um
   with 1 pF coupling (lift 2.06 V at slow), and the lift resistor went
   down only once the lift was that strong.

1.23 Clamp with a sharp knee lost its corner step
   A clamp whose sense stack draws under 1 uA (1 Mohm sense resistor) was
   tried so that it would draw nothing at slow. At that current the hot
   shunt's subthreshold leakage dominates and the clamp sat lower at slow
   than at fast (DC runs of the clamp alone). The sense resistor stays at
   200 kohm.

1.24 Gate settled in 230 ns at slow
   With the lift-fed gate on 30 kohm and an hv pmos hand-over switch, the
   pump let go of the gate near 1.2 V and the lift took it the rest of the
   way with a 100 ns time constant (startup bench at slow). An lv pmos
   switch lets go only once lift is within 0.4 V of the pump, and a
   20 kohm lift resistor brings the gate up in 165 ns at slow and 175 ns at
   slow_cold. A 2 pF gate capacitor settled in 105 ns but cost 0.2 dB at
   slow through the gate's larger ripple, and smaller pump capacitors
   saved only 0.17 mW at tt and took 215 ns at slow_cold.

1.26 Hand-over switch over its gate rating at fast
   The lv pmos between the pump and the gate had its gate on lift, and in
   the stress search run at fast its gate stood 1.68 V above its source
   (1.048 of the rating), while lift was up and the pump's output was low.
   An hv pmos there lets go too early and took 215 ns to 240 ns to settle
   at slow. The lv switch now takes lift through 100 kohm, and one lv pmos
   diode to the pump's output caps its gate. Two diodes in series still
   allowed 1.63 V at -20 C.

1.25 Output at slow after the repairs (three new attempts)
   With the deep n-well on its resistor, the chokes on their own DC
   resistance, the lift-fed gate and the driver at 52 % to 54 % duty, the
   signal path at slow and code 8 gives +8.59 dBm and 24.6 % PAE (design
   run, 400 ns). The first new attempt raised the cascode gate by 0.1 V
   (+8.74 dBm, 24.5 %), the second lowered the turns ratio to 1.15
   (+8.73 dBm, 24.0 %), and the third widened the switch and cascode by
   1.2 with the driver scaled (+8.88 dBm, 23.8 %). Larger chokes lowered
   the output. Width and turns ratio together give +9.16 dBm and 23.8 %,
   and that pair was taken (doc/sizing.rst, section 7).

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

2.4 Turn-off over 40 ns
   Opening the driver's head left the low gate low, and the weak bleeders
   emptied the high gate in over 40 ns. Both gates are now forced to the
   rail while idle and then bled together through matched rppd resistors
   (8 ns to 13 ns, driver bench).

2.5 Gate ripple while disabled
   A first fix opened the rail and tied the gates through small pmos, but
   the split nodes kept toggling when en fell with RF running and put
   0.16 V of antiphase ripple on the falling gates at tt. The second stage
   is now gated so that the split nodes stop.

2.6 Gated second stage as a NAND stalled the complement path
   A NAND2 with 6 um series nmos loaded the pass gate so much that at
   slow_cold its output swung from 0.1 V to 0.95 V and gate_n did not
   switch. A gated inverter with a 3 um input device over a wide enable
   nmos replaced it.

2.7 Gated inverter overstressed while disabled
   With en low and the RF input running, the node between a gated
   inverter's input nmos and its enable nmos floated and was pulled below
   vss by the input, so the input nmos carried vdd plus a junction drop.
   The stress bench at fast read 1.63 V on it (1.018 of the rating). A
   2 um pmos now holds that node at vdd while en is low, and the driver's
   worst device reads 1.44 V at fast with en falling under a running input
   (short driver deck). A 1 um pmos still let the node reach 1.46 V.

2.8 Final stage of 112 um starved by its pre-stage
   With the final pmos at 112 um the pre-stage drove a fan-out near six,
   the switch gate no longer returned to 0 V at slow (0.18 V trough), h2
   rose to -17.6 dBc and the output fell by 0.24 dB (design run). The final
   stage stays at 84 um, and the pre-stages stay as they are because wider
   ones put the driver over 6 mW at tt.

2.9 Overlap at fast over 10 ps without the latch
   Removing the weak latch between the final stage's inputs saved 0.4 mW
   at tt but raised the overlap at fast to 10.8 ps. The final nmos went
   from 4/7 to 2/3 of the pmos, which gives 8.3 ps. Pre-stages skewed to
   the nmos gave 20.7 ps and were dropped.

2.10 Pre-stage short of the rail at slow
   The 20 um pmos pre-stage into the 140 um final stage left its output
   swinging 0.04 V to 0.88 V at slow with 41 % of the period above vdd/2,
   so each switch gate stood high for 59 % of the period and both switches
   conducted together. The pre-stage pmos is now 26 um and the final nmos
   half the final pmos, which gives 52 % to 54 % at every corner (driver
   bench).

2.11 Complement path off at slow_cold
   With the 0.65 um and 1.3 um pass gate, its output had edges near 150 ps
   and gate_n's duty ran 4 % to 5 % above slow at slow_cold. The pass gate
   is now 1.2 um and 2.3 um, with the first inverter of the true path at
   2 um and 4 um to keep the skew between the paths.

2.12 Wider second stage stalled the complement path
   A 4 um and 8 um second stage on the old pass gate left gate_n swinging
   only 0.72 V to 0.84 V at slow, the failure of the 1.5 times scaled
   chain. The pass gate must grow with the stage that it drives.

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

3.8 Trim range collapsed at slow_cold
   At slow_cold the trim spanned only -6.8 mV to +2.3 mV. Each trim unit's
   channel charge came out of its own hold at the strobe, against the
   unit's current, and the 0.15 um units carried only 0.3 to 0.65 of the
   input pair's current density at ss cold, so the kickback cancelled most
   of their effect. Each unit now has a twin on the other input that shares
   its switched source and drains into vdd, and the units are 0.25 um by
   0.67 um fingers. The range is -23.1 mV to +14.6 mV at slow_cold and
   -46.9 mV to +28.9 mV at fast, with a unit of 0.6 mV to 1.2 mV.

3.9 Longer trim units ran backwards
   Units of 0.3 um by 0.8 um without twins moved the switching point to
   -1.0 mV, -2.2 mV and -6.8 mV at codes 0, 32 and 63 at tt, because the
   kickback outweighed their current. The twins fixed it.

3.10 Drain-steered trim units reversed the trim's sign
   Steering each unit's drain between the latch node and vdd added more
   drain capacitance than current, and the trim ran the wrong way. That
   form was dropped.

3.11 Trim decided on a rising det
   With the trim starting 90 ns after go, the first bit was held 329 mV
   below det's level at the climb's start at slow_cold, where the offset
   moves by 5 mV/V to 37 mV/V of det. Both holds now track det through the
   whole wait and are held once, 100 ns after go, and the bits are strobed
   back to back. det then rises by 17 mV to 27 mV before the climb, about a
   third to two thirds of a trim unit of offset.

3.12 One-cycle track pulled det down
   Tracking the holds for one cycle from about 0 V pulled det down through
   the hold capacitance, and it was held 47 mV low at slow_cold. The holds
   track through the whole wait instead.

3.13 Single-code climb took 9 steps on a monotone curve
   The climb moved one code a step from code 8 and reversed once, so a
   curve falling toward code 0 took 9 steps against the 6 of the
   search_steps row (1.19). The climb now keeps the range of codes where
   the optimum can still lie, steps two codes while three or more are left
   on the side it moves to and one code otherwise, and stops when only the
   best code is left. cal at tt takes 5 steps to code 0.

3.14 Reversal to code 10 cost seven steps
   A first form of the two-code climb tried code 6, then on a worse sample
   reversed to code 10. An optimum at code 2, 12 or 14 then took 7 steps
   (8, 6, 10, 12, 14, 13, 11, 12 for code 12), and a search over every
   single-peaked curve in the logic's bench showed that any climb trying 6
   and then 10 needs 7 steps somewhere. The seven codes above mid-scale are
   entered at code 11 instead.

3.15 Equal holds ran a flat curve to the end
   The trim stops where the now side just wins, so equal holds were called
   better after the trim, and a flat curve climbed 8, 6, 4, 2, 1, 0. The
   logic now adds one trim unit after the last bit, so a code must beat the
   best by up to one unit to be taken, and a flat curve ends on code 8.

3.16 Trim switch gates sagged at the strobe
   Each trim switch's gate was held only by the logic's buffer, while the
   fixed part's switch had its gate on vdd. The tail's fall at the strobe
   pulled the MSB's gate down through its channel, which weakened the MSB
   by about 6 units at tt, left -6.2 mV of offset at code 32, and made the
   trim run backwards from code 31 to 32 (-3.44 mV to -6.19 mV). It also
   kicked the MSB's trim line to 1.58 V (0.987 of its rating at fast).
   Each switch now has a local two-inverter driver whose last stage has a
   0.25 um pmos for each unit, and the fixed switch has the same driver.
   Code 32 then reads -0.94 mV at tt with the fixed part unchanged.

3.17 A fixed part of 32 units left the positive side short
   The switching point follows the log of the width ratio, so with the
   drivers in place and a fixed 32 the range was -39.4 mV to +27.1 mV at
   tt and -22.9 mV to +15.7 mV at slow_cold. A fixed part of 25 with 38
   never-on units (63 drains a side) balances the sides. Longer units
   shrink the unit by less than their W/L suggests (0.67 um to 0.78 um
   cut the span at slow_cold by 5.5 %), and at 0.9 um the negative side at
   slow_cold fell to -15.3 mV, so the units are 0.85 um long.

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

4.8 Stop events overstressed the driver
   The first stop-event run at fast read 1.0102 of the rating on the
   driver's gated inverter, about 1.8 ns after the RF input stopped, when
   the enable turned off and the stack node floated (2.7). It read 0.9906
   after that fix, on the bank MSB's code inverter (1.585 V from gate to
   drain), whose gate follows the logic's rail. The supplies ring through
   the package when the RF input restarts, and the first run read vdd_aux
   at 1.53 V and vdd_pa at 1.50 V there. The margin is thin and the rails'
   damping is not designed yet.

4.9 Capacitor rows of stress.csv split
   The pair label of a cap_cmim, v(plus,minus), split its row into an extra
   column. The file is now written with quoting.

4.10 Unsaved device currents read as constants
   A capacitor current read as an @ vector that was not saved before the
   run came out as one constant value and gave a wrong network power. The
   cal deck saves it, and post_cal fails on a current that never changes.

4.11 Rails rang through the package
   The stop-event run at fast read vdd_aux at 1.52 V and vdd_pa at 1.49 V
   after the RF input restarted (4.8), because each rail's decap and the
   package's 1 nH formed a resonance with a Q of 40 to 100. A decap behind
   a resistor near the rail's impedance was added on each rail, and the same
   run read 1.35 V and 1.38 V (doc/sizing.rst, section 6).

4.12 A longer step did not shorten the runs
   Raising the maximum step from 8 ps to 16 ps cut the time points by a
   third but raised the Newton iterations a point, so the whole-amplifier
   runs took as long, and trtol 15 moved det by 8 mV. The run time came
   down instead with a drive that sets no breakpoints and looser absolute
   tolerances (doc/sizing.rst, section 4).

4.13 Trim line kicked above its rail
   With the rails damped (4.11), the search run at fast read 0.9946 of the
   rating across the gate and bulk of the comparator's MSB trim switch
   (1.59 V on trim5). The line is held only by a 1 um pmos of the logic
   buffers, and the 16 um switch couples the strobe's swing of its source
   and drain into it. A stronger last buffer on the two large trim lines is
   the fix, and it is not made yet (signoff/pending, trim_kick).

4.14 Driver duty quantised by the time step
   Averaging a thresholded gate waveform gave overlaps in whole
   picoseconds, because the driver bench steps at 2 ps. Duty and overlap
   are now taken from interpolated crossing times over ten periods.

4.15 Ring frequency measure failed in the tank bench
   ``meas ac when zmag=zpk`` failed at most codes and corners, so the ring
   frequencies went missing. The bench now takes the sweep point of the
   largest impedance, on a 5 MHz grid.

4.16 Temperature in an inductor's parameters
   The first choke model took its resistance's temperature from
   ``temper`` in a parameter, which turned the inductors into behavioural
   sources. The model now uses resistor temperature coefficients, solved
   so that Q is 15 at -20 C, 27 C and 85 C.

4.17 Gate current read on the wrong replica
   The startup and cal benches read the lift path's current as its
   voltage over a replica resistor, and the replica kept the 30 kohm of an
   earlier lift resistor after the cell's went to 20 kohm, so the printed
   currents were two thirds of the true ones. The replicas now live in one
   include beside a note that they follow the cell's sizes.

4.18 Unknown outputs misread in the logic bench
   Icarus Verilog's $isunknown returned 1 on known outputs read through the
   module's ports. The logic bench tests each output's reduction XOR
   against x instead, and a run that forced done to Z for 30 ns showed
   that it is caught.

4.19 Logic bench curves below the comparator's resolution
   The first skewed curves of the logic bench fell by 0.3 mV a code squared
   on their shallow side, less than the 0.5 mV trim unit of the bench's
   comparator, and three cases ended one code off. The shallow side now
   falls by 0.6 mV a code squared.

4.20 Code sweep not settled at 160 ns
   The sweep ran 160 ns a code, and at slow and slow_cold det still moved
   by about 10 mV between the last windows (4.7). With the repaired core
   the gate settles within about 220 ns at slow, code 8, and the sweep now
   runs 300 ns a code, which leaves det drift under 0.07 mV at every code
   and corner.

5. Layout
---------

5.1 Magic commands shadowed by the script's procedures
   The first build of the whole core placed no bank, and Magic printed
   "Cell list couldn't be read". The script's helpers were named rect,
   pin, place and instance, and instance is also a Magic command that the
   kit's generators call. The helpers now have names that no Magic command
   uses (paint_box, place_cell and so on).

5.2 Stale cells read back
   A rebuild in the same folder read the previous run's pa_half.mag and its
   generated devices, whose random names no longer matched, and wrote no
   GDS. ``make gds`` now empties build/gds before Magic runs.

5.3 Thick oxide 5 nm short at the ring's top
   DRC failed TGO.f once at the top of each cascode's deep n-well ring,
   whose thick-oxide band came out 0.85 um wide after rounding while the
   other three sides were 0.86 um. The top tap and its well are drawn 10 nm
   deeper (doc/design_review.rst, finding 46).

5.4 Gate bars notched on Metal2
   The switch's gate bars were first joined to the gate spine by short
   Metal2 stubs, which left 0.2 um notches against the generator's own
   Metal2 (M2.b). The stubs now run the whole length of each bar.

5.5 Extracted core better than the schematic
   cal at slow on Magic's netlist gave +9.97 dBm and 27.3 % PAE, well above
   the schematic's +9.25 dBm and 23.5 %. Magic writes one instance a
   finger, and the kit's models treat sixteen single-finger instances
   differently from one instance with ng=16 (0.77 pF against 0.62 pF of
   gate capacitance on a 384 um lv nmos). The fingers are merged into ng
   instances before simulation, which gives +9.13 dBm and 23.6 %
   (doc/design_review.rst, finding 44).

5.6 Extraction stopped the build on an LVS failure
   ``signoff extract`` runs the match and fails on a mismatch, so a layout
   fault built with ``make layout`` never reached the sign-off's own LVS.
   The GDS has its own target (``make gds``), which the layout fault
   builds.

5.7 Output under +9 dBm at typical, 1.08 V, 85 C
   cal at tt with 1.08 V and 85 C on the extracted core gave +8.79 dBm on
   code 0 (22.6 % PAE, cascode gate at 1.46 V), under the function_hot_low
   row. Of the amplifier's 27.3 mW, 16.3 mW was lost in the switches and
   cascodes. The cascode was one instance of 16 fingers of 48 um, and the
   kit's hv model puts 45.6 ohm in series with its gate at f0, behind
   which the drains pulled the gate off its hold. Holding the gate by an
   ideal source at 1.55 V or 1.65 V gave only +8.86 dBm and +9.14 dBm
   (design runs), so the clamp's level was the weaker lever. The cascode
   is now drawn as two stacked devices of 16 fingers of 24 um (20.2 ohm),
   and the finger merge keeps them two instances. cal there gives
   +9.85 dBm (doc/layout.rst, section 2).
