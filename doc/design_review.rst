.. ---------------------------------------------------------------------------
.. design_review.rst   review table of the plan and its outcomes
.. ---------------------------------------------------------------------------

Design review
=============

1. Scope
--------

The plan was reviewed by reading before any design work. The findings below
each carry the failing case, its severity, the fix that went into the plan or
the circuit, and the run that covers it with its outcome. A second reading of
the plan and the specification added three cases (section 3). Figures are from
schematic runs with the kit's models, and each names its bench and corner.
No layout exists yet, so no figure here is from an extracted netlist.

2. Findings of the first review
-------------------------------

The serious findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and outcome
   * - 1
     - A plain RC self-bias leaves the cascode gate near its threshold in the
       on half at slow (0.82 V against 0.70 V to 0.80 V).
     - Serious
     - Bootstrapped gate from the cascode's own drain through a p+/n-well
       diode, cascode in an isolated p-well with its body at its source.
     - Core bench at tt (dev run, code 8): with the gate at vdd the cascode
       runs saturated, the drain peaks at 1.55 V and the diode never
       conducts, so the bootstrap alone does not start (doc/failures.rst,
       1.3). A doubler on the switch gate drive (pa_pump) now starts the gate
       near 1.45 vdd, and the drain bootstrap adds to it once the drain swings.
       At slow and slow_cold the gate settles near 1.37 V (startup bench),
       and cal gives +3.65 dBm at slow and +4.86 dBm at slow_cold, so the
       finding still holds there. The on-half VGS and on-resistance at slow
       were not logged.
   * - 2
     - The per-drain capacitance budget was double the real one, and the off
       drain rang near 1.7 GHz.
     - Serious
     - Tank sized from the off-drain resonance (Røislien thesis, section
       2.6.2).
     - AC run of the output network with one drain grounded (tt): 1.6 GHz
       as first built, because a DC block's plate capacitance sat on a balun
       arm. After the fix the network with 1.2 pF rings at 2.69 GHz. The code
       sweep at tt records the drain voltage at switch turn-on for every
       code (doc/code_sweep.csv). It stays between 0.8 V and 1.1 V, so the
       first cut does not reach zero-voltage switching at any code.
   * - 3
     - The power chain did not close on one load value.
     - Serious
     - Rd of 180 ohm at the drains, Ron of 7 ohm or less, QL of 4.
     - cal at slow draws 25.4 mW and gives +3.65 dBm and 8.9 % PAE. The
       model's chain does not exist yet, so no comparison was made. The
       balun was moved to 200 ohm differential to reach the power at tt.
   * - 4
     - The output amplitude may not peak at zero-voltage switching, so a
       detector at rf_out could lead the climb away from the PAE optimum.
     - Serious
     - Swept optimum defined as the code of highest PAE, with a transistor
       sweep of all 16 codes deciding the sensed quantity.
     - Code sweep at tt (make sweep, schematic). See section 4.
   * - 5
     - The stack cannot hold mistuned codes at fast.
     - Serious
     - hv junction bound equal to its VDS bound, isolated p-well, span cut
       to +-7 %, stress held over what the product does at fast.
     - stress bench at fast (power-up, search, settled code, RF input
       stopping, RF restarting, en falling): worst ratio 1.11. The lv
       switch's drain reaches 1.78 V against 1.6 V, because the start-up
       doubler holds the cascode gate near 1.9 V at fast and the cascode's
       source follows it. Open, on signoff/pending.
   * - 6
     - Stopping the drive dumps the choke current into a drain.
     - Serious
     - Both switches turn off together and slowly when the input stops or
       en falls.
     - stab bench (input stopped just after an edge, en high, four load
       phases) and the stress bench (input stopped, en falling). At tt and
       phase 0 the ring ratio is 4e-5, and the switch gates are below 0.31 V
       40 ns after the input stopped, so the turn-off takes longer than the
       planned 10 ns.
   * - 7
     - A bank bit cannot stay on, and the span and Q did not fit.
     - Serious
     - Shunt switches, off bias near 0.8 V, span cut to +-7 %.
     - The shunts made each bit a capacitor to ground on both drains and
       tripled the switch current (doc/failures.rst, 1.2). The bits are now
       series-only and differential, with the switch nodes pulled to vss when
       on. The bank-cell bench that prints each bit's capacitance and Q
       against real drain waveforms does not exist yet.
   * - 8
     - The search could not stay within one LSB against a 5 mV offset.
     - Serious
     - 4-bit comparator offset trim at enable, both holds tracking the same
       voltage.
     - offset bench at tt, 30 samples: sigma 2.67 mV untrimmed. The trim is
       a 4-strobe successive approximation in the logic. Its range is -9.7 mV
       to +4.6 mV at tt, so a die with a positive offset above 4.6 mV is not
       fully trimmed. The model bench over 1000 dies does not exist yet.
   * - 9
     - The climb compared a code with itself and kept a stale best.
     - Serious
     - Reversal jumps to best - step, first sample copied unconditionally,
       en synchronised to start and abort, codes held within 0 and 15.
     - The logic has these fixes. They were checked in Icarus by a
       throw-away bench outside the project (optimum at 6, a comparator that
       answers worse on a tie, rst_n in mid-search). The project's
       self-checking RTL bench does not exist yet.
   * - 10
     - The search was too short and started too early.
     - Serious
     - Up to 12 samples, search 250 ns after enable and RF present,
       start-up row 200 ns.
     - cal prints done_ns from power-up: 932 ns at tt, 1112 ns at slow,
       572 ns at slow_cold and 1052 ns at fast, with 9, 11, 3 and 11 code
       steps. The search ends inside its 12 samples at every corner.

The minor findings were handled as follows. Finding 11 (driver power): the
driver draws 5.5 mW at tt into the switch gates in a dev run, inside the
11 mW budget. Finding 12 (overlap): the driver's overlap measured at the
switch gates in a dev run is -0.3 ps and 3.9 ps at tt, 3.4 ps and 7.7 ps at
fast, and -19.5 ps and -16.7 ps at slow_cold, where the gates leave a gap
instead of an overlap. Finding 13 (detector to hold interface): transmission
gates, an nmos-input StrongARM and a hold of a tenth of the detector's
capacitance are in place. Finding 14 (detector tap): the detector senses
rf_out only. Finding 15 (run time): the core has 64 wide fingers a device, and
the cal run took 27 CPU minutes at tt for 730 ns, against the 20 minutes
planned.

3. Cases from the second review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and outcome
   * - 1
     - The detector signal at rf_out is too small to place the code within
       one LSB.
     - Serious
     - Signal size becomes a pass condition of the sweep.
     - Code sweep at tt. See section 4. Still open.
   * - 2
     - With en high before the RF input starts, the search settles on an
       arbitrary code.
     - Serious
     - The driver senses RF (rf_on) and the logic starts its 250 ns wait only
       once both en and rf_on are high.
     - The stress bench raises en at 30 ns and starts RF at 60 ns, with the
       search in d_cosim, at fast.
   * - 3
     - Extracted-core rows can pass on the schematic core.
     - Serious
     - pout_slow, pae_slow and model_agreement stay open until cal at slow
       and agree at tt run on the extracted pa_core.
     - Not built yet. The rows are on signoff/pending with that reason.

4. Code sweep
-------------

The sweep holds each of the 16 codes for 160 ns at tt with RF on and prints
the figures of the last 40 periods (make sweep, schematic, doc/code_sweep.csv
and doc/code_sweep.png). The following table gives every fourth code.

.. list-table::
   :header-rows: 1

   * - Code
     - Pout (dBm)
     - PAE (%)
     - det (V)
     - Drain peak (V)
     - Drain at turn-on (V)
   * - 0
     - 9.06
     - 15.8
     - 0.5607
     - 2.29
     - 0.97
   * - 4
     - 9.11
     - 16.2
     - 0.5638
     - 2.29
     - 1.04
   * - 8
     - 9.15
     - 16.6
     - 0.5667
     - 2.29
     - 1.11
   * - 12
     - 9.18
     - 17.0
     - 0.5686
     - 2.29
     - 1.19
   * - 15
     - 9.18
     - 17.2
     - 0.5694
     - 2.29
     - 1.25

Both the PAE maximum and the det maximum sit at code 15, the end of the range,
so the sweep does not decide finding 4: it only shows that neither maximum lies
inside the bank's span at tt. Three further results stand against the plan.
The bank moves Pout by 0.12 dB and det by 8.7 mV over all 16 codes, so
neighbouring codes differ in det by 0.2 mV to 1 mV, far below the 8 mV that
the search needs (second review, case 1, which therefore holds). The drain is
near vdd when its switch turns on at every code, and it peaks near 1.9 vdd
instead of pi vdd, so the core does not reach zero-voltage switching. At
160 ns the gate bias is still settling, and det moves 8 mV to 12 mV from one
40-period window to the next. A run of code 8 held to 400 ns gave 0.84 dB more
output than at 160 ns. The sensed quantity, the bank's weight against the
fixed drain capacitance and the sweep's length all stay open, and the
corners were not swept.
