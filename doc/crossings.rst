.. ---------------------------------------------------------------------------
.. crossings.rst   blocks at the crossings of the specification's ranges
.. ---------------------------------------------------------------------------

1. Crossing corners
===================

The four locked corners move supply, temperature and the passives with the
process. The specification's ranges (1.08 V to 1.32 V, -20 C to 85 C) also
allow the crossings below, and each block's shortest bench was run once at
each of them, outside CI. These are schematic runs on the kit's models, so
they are design runs and sign nothing off. They were made by

::

   python3 sweep/design_runs/crossings.py --workers 3 --cells DIR

which writes every printed figure to ``doc/crossings.csv``. DIR held a copy
of ``cells/`` taken before the core was given its drawn fingers (switch and
cascode at 64 fingers, each bank bit one cap cell). Section 1.5 gives cal on
the cells with the drawn fingers.

1.1 Corners
-----------

The following table gives the three crossings and the locked corners that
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
locked rows. Cal runs the start-up search in d_cosim, and its peaks are
taken from power-up to the end of the run. Stab was run at all four VSWR
phases, and the table gives the worst.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_bcs
     - fast_hot_low
     - fast_wcs
     - fast
     - Row
   * - Output power (dBm)
     - 9.25
     - 9.28
     - **8.21**
     - 12.86
     - 12.82
     - function, 9 or more
   * - PAE (%)
     - 23.5
     - 23.8
     - 20.1
     - 29.4
     - 29.8
     - pae_slow, 25 or more at slow on the extracted core
   * - Supply power (mW)
     - 35.6
     - 35.4
     - 32.6
     - 65.4
     - 64.1
     - supply_power_tt, at tt only
   * - Second harmonic (dBc)
     - -37.7
     - -36.2
     - -36.7
     - -33.8
     - -31.1
     - h2, stretch, -35 or less
   * - Search steps
     - 5
     - 5
     - 5
     - 5
     - 5
     - search_steps, at tt only
   * - Final code
     - 0
     - 0
     - 8
     - 0
     - 0
     -
   * - Drain peak (V)
     - 2.01
     - 2.09
     - 1.93
     - 2.85
     - 2.96
     -
   * - Amplifier rail peak (V)
     - 1.113
     - 1.113
     - 1.121
     - 1.364
     - 1.362
     -
   * - Start-up settling (ns)
     - 160
     - 140
     - 75
     - 65
     - 50
     - startup, 200 or less
   * - Cascode gate (V)
     - 1.66
     - 1.68
     - 1.25
     - 1.48
     - 1.50
     -
   * - Stability ring ratio, worst phase
     - 5.7e-7
     - 1.0e-6
     - 1.3e-6
     - 1.5e-6
     - 9.5e-7
     - stability, 0.1 or less

1.3 Blocks
----------

The following table gives the main figures of the block benches against the
targets of the sizing notes and the open items.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow
     - slow_bcs
     - fast_hot_low
     - fast_wcs
     - fast
     - Target
   * - driver, gate rise (ps)
     - 94.0
     - 94.8
     - 71.0
     - 50.8
     - 51.7
     - 70
   * - driver, gate fall (ps)
     - 67.7
     - 67.7
     - 51.0
     - 34.7
     - 34.7
     -
   * - driver, duty (%)
     - 53.6
     - 53.8
     - 52.3
     - 51.3
     - 51.4
     -
   * - driver, overlap (ps)
     - 13.9
     - 13.7
     - 7.4
     - 5.3
     - 5.7
     -
   * - driver, power (mW)
     - 4.74
     - 4.75
     - 5.71
     - 9.01
     - 9.05
     - 6 at tt
   * - stack, drain capacitance (pF)
     - 1.68
     - 1.58
     - 1.53
     - 1.81
     - 1.70
     -
   * - stack, drain conductance (mS)
     - 6.24
     - 5.87
     - 5.49
     - 6.54
     - 6.17
     -
   * - stack, loss (mW)
     - 13.4
     - 12.6
     - 12.5
     - 14.9
     - 13.9
     -
   * - stack, switch node peak (V)
     - 1.75
     - 1.76
     - 1.38
     - 1.74
     - 1.74
     -
   * - tank, ring at codes 0, 8, 15 (GHz)
     - 2.21, 1.98, 1.83
     - 2.33, 2.13, 1.99
     - 2.28, 2.03, 1.88
     - 2.25, 1.95, 1.78
     - 2.38, 2.12, 1.95
     - 2.44 inside the span
   * - bank, Con/Coff
     - 3.05
     - 2.67
     - 2.92
     - 3.20
     - 2.80
     - 2 or more, aim 3
   * - bank, span (fF)
     - 243
     - 186
     - 217
     - 250
     - 192
     -
   * - bank, Q on
     - 18.2
     - 22.3
     - 28.9
     - 53.8
     - 65.2
     -
   * - bank, hv switch stress
     - 0.80
     - 0.76
     - 0.79
     - 0.999
     - 0.95
     - 1 or less
   * - detector, slope
     - 0.859
     - 0.773
     - 0.897
     - 0.782
     - 0.754
     -
   * - detector, settling error after 30 ns (mV)
     - 0.32
     - 0.012
     - 0.031
     - 0.068
     - 0.055
     -
   * - detector, ripple (mV)
     - 0.14
     - 0.34
     - 0.23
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
   * - calpath, det rise at the start (mV)
     - 17.0
     - 12.2
     - 14.7
     - 21.0
     - 18.7
     -
   * - trim, code
     - 27
     - 27
     - 26
     - 27
     - 27
     - inside 0 to 63
   * - trim, trimmed residual (mV)
     - 0.37
     - 0.37
     - 0.06
     - 0.80
     - 0.84
     - one trim unit

The stack bench drives the off drain with an ideal half-sine capped at
3.4 V, so its switch node peak stands above what the whole circuit gives
and is the same at every corner but fast_hot_low. The bank bench drives the
bank with a half-sine of peak pi vdd (4.15 V at 1.32 V). The wcs capacitors
put more of that swing across the off series switch, which brings its
stress to 0.999 at fast_wcs against 0.95 at fast. In cal the drains peak
at 2.85 V at fast_wcs against 2.96 V at fast, and the rail and well figures
match fast, so the stress bench was not run at fast_wcs.

1.4 Misses
----------

**Output power at fast_hot_low.** Cal gives +8.21 dBm and 20.1 % PAE on
code 8, under the function row's +9 dBm. The cause is the cascode gate's
clamp. Its level is two lv pmos thresholds and the hv shunt's turn-on, and
all three are lowest at ff and 85 C, so the gate sits at 1.25 V against
1.66 V at slow and 1.50 V at fast. At 1.08 V the cascode then conducts too
little of the half period. The search is not at fault, since the same
circuit held at code 0 gives +8.15 dBm (sweep bench, 300 ns, last 40
periods).

The following table prices the gate level at fast_hot_low (``bench_by_hand.py
sweep fast_hot_low --param code=N`` on the same cells). Its held rows
replace the clamp in ``pa_bias.spice`` by an ideal source through 10 ohm,
so they are design runs outside CI and show only the lever.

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

A gate near 1.45 V at this crossing is enough for the row. The stack bench
with the gate held at 1.65 V puts the switch node at 2.20 V under its
capped half-sine against 1.38 V with the clamp, so the level must still be
chosen against the switch node's 1.6 V rating, which the stack bench's
drive overstates at 1.08 V.

No other row is missed at the crossings. The second harmonic at fast_wcs
misses the stretch row as it does at fast. The PAE at slow_bcs stays under
25 % as at slow, where the row applies on the extracted core only. The
driver's rise at slow_bcs misses the 70 ps target as at slow. The tank
rings below 2.44 GHz at every code at every corner run, the locked ones
included, as the open zero-voltage switching item records.

1.5 Cal on the drawn fingers
----------------------------

The core's switch and cascode were then redrawn with 16 fingers each and
the bank bits as arrays of unit caps. The following table gives cal on
those cells against the same runs above (``bench_by_hand.py cal CORNER
--tag crossing_now`` with the cal post run by hand, not part of
``doc/crossings.csv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout before (dBm)
     - Pout drawn fingers (dBm)
     - PAE drawn fingers (%)
     - Final code
     - Cascode gate (V)
   * - slow
     - 9.25
     - **8.86**
     - 21.6
     - 0
     - 1.65
   * - slow_bcs
     - 9.28
     - **8.97**
     - 22.1
     - 0
     - 1.68
   * - fast_hot_low
     - 8.21
     - **7.29**
     - 17.2
     - 8
     - 1.24
   * - fast_wcs
     - 12.86
     - 12.21
     - 26.6
     - 0
     - 1.48

The drawn fingers cost 0.3 dB to 0.9 dB at every corner run, and bring
slow and slow_bcs under the function row as well. The cascode gate is
unchanged, so the loss sits in the redrawn stack or bank, which these runs
do not separate. Cal at tt and fast on the drawn fingers was not run.

1.6 Not run
-----------

The offset bench with mismatch samples and the stress bench were not run at
the crossings, and nothing was run at tt or slow_cold. On the drawn fingers
only the four cal runs of section 1.5 were made.
