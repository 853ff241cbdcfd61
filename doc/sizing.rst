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
     - 6.28 mW into the switch gates alone (driver bench, 84 um final
       pmos), 7.8 mW with the pump's load in cal; not met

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
tt (design run, 150 ns, last 40 periods) gave 10.18 dBm with a maximum time step of 1 ps, 2 ps, 4 ps and 8 ps, all
within 0.01 dB. The four runs, made side by side, took 216 s, 117 s, 83 s and 90 s of CPU. The benches
that run the whole amplifier use 4 ps. With reltol 1e-3 in place of 1e-4
the sweep bench (whole amplifier with the calibration path, code 8, tt,
80 ns) ran in 93 s against 115 s of CPU, and over 160 ns Pout moved by
0.007 dB and det by 0.6 mV, so those benches use 1e-3.

5. Code dependence
------------------

The code sweep of the retuned circuit was not run with ``make sweep``. In its
place, design runs of the signal path alone (driver, core, chokes, balun and
load, no calibration path, each code held, 200 ns, last 40 periods, first
three-nmos gate clamp) give the dependence on the code at every corner. The
following table gives Pout, PAE and the drain voltage at switch turn-on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Pout (dBm)
     - PAE (%)
     - Drain at turn-on (V)
   * - tt
     - 0
     - 10.69
     - 23.5
     - 1.17
   * - tt
     - 4
     - 10.63
     - 23.9
     - 1.37
   * - tt
     - 8
     - 10.57
     - 24.1
     - 1.55
   * - tt
     - 12
     - 10.49
     - 24.1
     - 1.67
   * - tt
     - 15
     - 10.43
     - 24.0
     - 1.75
   * - slow
     - 0
     - 7.58
     - 17.7
     - 1.18
   * - slow
     - 4
     - 7.67
     - 18.5
     - 1.30
   * - slow
     - 8
     - 7.70
     - 19.0
     - 1.40
   * - slow
     - 12
     - 7.70
     - 19.3
     - 1.49
   * - slow
     - 15
     - 7.67
     - 19.3
     - 1.57
   * - slow_cold
     - 0
     - 9.28
     - 23.7
     - 1.27
   * - slow_cold
     - 4
     - 9.21
     - 24.0
     - 1.44
   * - slow_cold
     - 8
     - 9.12
     - 24.1
     - 1.56
   * - slow_cold
     - 12
     - 9.02
     - 24.0
     - 1.65
   * - slow_cold
     - 15
     - 8.94
     - 23.7
     - 1.71
   * - fast
     - 0
     - 12.36
     - 25.9
     - 1.05
   * - fast
     - 4
     - 12.26
     - 26.2
     - 1.31
   * - fast
     - 8
     - 12.16
     - 26.4
     - 1.54
   * - fast
     - 12
     - 12.07
     - 26.3
     - 1.73
   * - fast
     - 15
     - 12.00
     - 26.1
     - 1.85

The output falls from code 0 to code 15 at tt, slow_cold and fast, while the
PAE peaks at code 8 or 12 and moves by about one point over the whole range.
At slow the output peaks at code 8 and the PAE at code 12. No code brings the
drain within 0.1 vdd of vss at turn-on. The detector follows the output, so
a search on det runs toward code 0 at three of the four corners (finding 4).
