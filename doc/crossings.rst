.. ---------------------------------------------------------------------------
.. crossings.rst   blocks at the crossings of the specification's ranges
.. ---------------------------------------------------------------------------

1. Crossing corners
===================

The four locked corners move supply, temperature and the passives with the
process. The specification's ranges (1.08 V to 1.32 V, -20 C to 85 C) also
allow the crossings below, and each block's shortest bench was run once at
each of them, outside CI. They are design runs on the kit's models and
sign nothing off; typical at 1.08 V and 85 C is also the locked row
function_hot_low, which cal signs off on the same netlist. They were made
by

::

   python3 sweep/design_runs/crossings.py --workers 4 --cells DIR

run in four parts (``--benches`` and ``--corners`` chosen so that together
they cover every bench at every corner of the tables), which write every
printed figure to ``doc/crossings.csv``. DIR held ``cells/pa_core.spice``
with its pa_core subcircuit replaced by the extracted, merged netlist of
``make layout`` (cascodes as two 16-finger devices, doc/layout.rst), so the
benches that hold the core (cal, startup, stab, stack, tank) run it as
drawn, the bank bench runs the schematic bits that the drawing follows,
and every other block is its schematic in ``cells/``.

1.1 Corners
-----------

The following table gives the four crossings and the locked corners that
they are compared with. The diodes follow the transistors' process, and no
block holds an HBT.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - lspread
     - Compared with
   * - typ_hot_low
     - tt
     - 1.08
     - 85
     - typ
     - 1.00
     - slow (supply and temperature) and tt (process)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - typ
     - 1.00
     - slow (supply and temperature) and fast (process)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 0.97
     - slow
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 1.03
     - fast

1.2 Whole circuit
-----------------

The following table gives the figures of cal, startup and stab against the
locked rows, on the extracted core. Cal runs the start-up search in
d_cosim, and its peaks are taken from power-up to the end of the run.
Stab was run at all four VSWR phases, and the table gives the worst.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ_hot_low
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast
     - Row
   * - Output power (dBm)
     - 10.13
     - 9.85
     - 8.94
     - 10.09
     - 13.32
     - 13.16
     - function, 9 or more
   * - PAE (%)
     - 27.9
     - 26.8
     - 22.9
     - 28.3
     - 33.0
     - 33.2
     - pae_slow, 25 or more at slow on the extracted core
   * - Supply power (mW)
     - 36.7
     - 35.9
     - 33.9
     - 35.8
     - 64.9
     - 62.1
     - supply_power_tt, at tt only
   * - Second harmonic (dBc)
     - -45.4
     - -37.8
     - -36.8
     - -43.7
     - -35.4
     - -33.2
     - h2, stretch, -35 or less
   * - Search steps
     - 5
     - 6
     - 6
     - 5
     - 5
     - 6
     - search_steps, at tt only
   * - Final code
     - 0
     - 1
     - 2
     - 0
     - 0
     - 2
     - 
   * - Drain peak (V)
     - 2.05
     - 2.08
     - 1.98
     - 2.13
     - 2.83
     - 2.92
     - 
   * - Amplifier rail peak (V)
     - 1.117
     - 1.119
     - 1.115
     - 1.117
     - 1.365
     - 1.365
     - 
   * - Start-up settling (ns)
     - 145
     - 75
     - 75
     - 120
     - 65
     - 50
     - startup, 200 or less
   * - Cascode gate (V)
     - 1.66
     - 1.46
     - 1.25
     - 1.68
     - 1.47
     - 1.49
     - 
   * - Stability ring ratio, worst phase
     - 1.2e-06
     - 1.1e-06
     - 1.2e-06
     - 7.2e-07
     - 1.4e-06
     - 9.2e-07
     - stability, 0.1 or less

1.3 Blocks
----------

The following table gives the main figures of the block benches against the
targets of the sizing notes and the open items.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow
     - typ_hot_low
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - fast
     - Target
   * - driver, gate rise (ps)
     - 94.0
     - 82.5
     - 71.0
     - 94.8
     - 50.8
     - 51.7
     - 70
   * - driver, gate fall (ps)
     - 67.7
     - 58.2
     - 51.0
     - 67.7
     - 34.7
     - 34.6
     - 
   * - driver, duty (%)
     - 53.6
     - 52.6
     - 52.3
     - 53.8
     - 51.3
     - 51.4
     - 
   * - driver, overlap (ps)
     - 13.9
     - 7.9
     - 7.4
     - 13.7
     - 5.3
     - 5.7
     - 
   * - driver, power (mW)
     - 4.74
     - 5.28
     - 5.71
     - 4.75
     - 9.01
     - 9.05
     - 6 at tt
   * - stack, drain capacitance (pF)
     - 1.85
     - 1.74
     - 1.68
     - 1.73
     - 1.96
     - 1.84
     - 
   * - stack, drain conductance (mS)
     - 4.96
     - 4.61
     - 4.42
     - 4.60
     - 5.27
     - 4.93
     - 
   * - stack, loss (mW)
     - 11.0
     - 10.5
     - 10.4
     - 10.3
     - 12.5
     - 11.6
     - 
   * - stack, switch node peak (V)
     - 1.47
     - 1.32
     - 1.15
     - 1.51
     - 1.38
     - 1.41
     - 
   * - tank, ring at codes 0, 8, 15 (GHz)
     - 2.04, 1.86, 1.75
     - 2.10, 1.92, 1.79
     - 2.11, 1.91, 1.78
     - 2.15, 1.99, 1.89
     - 2.08, 1.83, 1.69
     - 2.19, 1.97, 1.84
     - 2.44 inside the span
   * - bank, Con/Coff
     - 2.99
     - 2.85
     - 2.88
     - 2.64
     - 3.15
     - 2.76
     - 2 or more, aim 3
   * - bank, span (fF)
     - 243
     - 216
     - 218
     - 186
     - 250
     - 192
     - 
   * - bank, Q on
     - 17.8
     - 24.1
     - 28.7
     - 21.8
     - 53.7
     - 65.0
     - 
   * - bank, hv switch stress
     - 0.80
     - 0.79
     - 0.79
     - 0.76
     - 1.00
     - 0.95
     - 1 or less
   * - detector, slope
     - 0.859
     - 0.858
     - 0.897
     - 0.773
     - 0.782
     - 0.754
     - 
   * - detector, settling error after 30 ns (mV)
     - 0.322
     - 0.079
     - 0.012
     - 0.005
     - 0.014
     - 0.055
     - 
   * - detector, ripple (mV)
     - 0.14
     - 0.21
     - 0.23
     - 0.34
     - 0.23
     - 0.60
     - 
   * - calpath, final code (stand-in peak at 10)
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
   * - calpath, det rise at the start (mV)
     - 17.0
     - 14.4
     - 14.7
     - 12.2
     - 21.0
     - 18.7
     - 
   * - trim, code
     - 27
     - 27
     - 26
     - 27
     - 27
     - 27
     - inside 0 to 63
   * - trim, trimmed residual (mV)
     - 0.37
     - 0.64
     - 0.06
     - 0.37
     - 0.80
     - 0.84
     - one trim unit

The stack bench drives the off drain with an ideal half-sine capped at
3.4 V, so its switch node peak is the bench's, not the whole circuit's. The
bank bench drives the bank with a half-sine of peak pi vdd (4.15 V at
1.32 V). The wcs capacitors put more of that swing across the off series
switch, which brings its stress to 0.998 at fast_wcs against 0.953 at
fast. In cal the drains peak at 2.83 V at fast_wcs against 2.92 V at fast,
and the rail and well figures match fast, so the stress bench was not run
at fast_wcs.

1.4 Misses
----------

**Output power at fast_hot_low.** Cal gives +8.94 dBm and 22.9 % PAE on
code 2, under the function row's +9 dBm. The cause is the cascode gate's
clamp. Its level is two lv pmos thresholds and the hv shunt's turn-on, and
all three are lowest at ff and 85 C, so the gate sits at 1.25 V against
1.66 V at slow and 1.49 V at fast. At 1.08 V the cascode then conducts too
little of the half period.

The following table prices the gate level at fast_hot_low on the
schematic cells before the core was drawn (one cascode instance, ``bench_by_hand.py
sweep fast_hot_low --param code=N``), where cal gave +8.21 dBm. Its held
rows replace the clamp in ``pa_bias.spice`` by an ideal source through
10 ohm, so they are design runs outside CI and show only the lever.

.. list-table::
   :header-rows: 1

   * - Cascode gate
     - Code
     - Pout (dBm)
     - PAE (%)
     - Supply (mW)
     - Drain peak (V)
   * - Clamp, 1.25 V
     - 0
     - 8.15
     - 19.3
     - 33.5
     - 1.97
   * - Clamp, 1.25 V (cal)
     - 8
     - 8.21
     - 20.1
     - 32.6
     - 1.93
   * - Held at 1.45 V
     - 0
     - 9.55
     - 22.6
     - 39.7
     - 2.05
   * - Held at 1.65 V
     - 0
     - 9.89
     - 22.0
     - 44.0
     - 2.00
   * - Held at 1.65 V
     - 8
     - 9.66
     - 21.3
     - 43.2
     - 1.92

The stack bench with the gate held at 1.65 V put the switch node at 2.20 V
under its capped half-sine against 1.38 V with the clamp on those cells,
so the level must still be chosen against the switch node's 1.6 V rating,
which the stack bench's drive overstates at 1.08 V.

No other row is missed at the crossings. Typical at 1.08 V and 85 C gives
+9.85 dBm on code 1, and its cascode gate sits at 1.46 V, the clamp's level
there. The second harmonic at fast misses the stretch row, as at the
locked fast corner, and fast_wcs meets it by 0.4 dB. The driver's rise at
slow, typ_hot_low, fast_hot_low and slow_bcs misses the 70 ps target. The tank rings
below 2.44 GHz at every code at every corner run, the locked ones
included, as the open zero-voltage switching item records.

1.5 Not run
-----------

The offset bench with mismatch samples and the stress bench were not run at
the crossings, and nothing was run at tt or slow_cold.
