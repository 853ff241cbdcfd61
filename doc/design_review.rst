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
instead of an overlap. The rebuilt driver (driver bench, 84 um final pmos, vdd/2
crossings at the switch gates) overlaps by 12.2 ps and 10.3 ps at tt, 21.0 ps
and 17.8 ps at slow, 28.0 ps and 18.8 ps at slow_cold, and 7.6 ps and 6.0 ps
at fast, so every corner now makes before it breaks and fast stays within
10 ps. Its common turn-off takes 7 ns to 13 ns from the last input edge or
from en falling. Finding 13 (detector to hold interface): transmission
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

The sweep below was run on the first circuit (lattice balun, first bank),
before the retune of section 5. It held each of the 16 codes for 160 ns at tt
with RF on and printed the figures of the last 40 periods (make sweep,
schematic). Its table and plot files were removed with that circuit. The
following table gives every fourth code.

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

5. Findings on the first circuit and the revised plan
-----------------------------------------------------

The second round read the first circuit, and the third pass the stack probe
and the network option. The retuned circuit (transformer balun, new bank,
clamped cascode gate, new driver and calibration path) was run through
``signoff run signoff/lastune.toml`` on the schematic. Design runs with ideal
switches or drive are named as such and described in doc/sizing.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and outcome
   * - 16
     - The tank rang at 2.0 GHz and the stack was hard-switched.
     - Serious
     - Transformer balun, bank without divider, fixed drain capacitance cut
       to 0.1 pF.
     - cal (search in d_cosim): PAE 23.2 % at tt (first circuit
       17.5 %), +8.02 dBm at slow (first circuit +3.65 dBm). The
       code sweep puts the drain at 1.1 V to 1.9 V at switch turn-on at
       every code and corner, and the stack bench shows why: at code 8 the
       core presents 1.6 pF to 1.8 pF and 6.4 mS to 7.1 mS a drain at f0,
       about twice the capacitance that zero-voltage switching needs. Open
       (signoff/pending, zvs).
   * - 17
     - The off-state ring at f0 is not the zero-voltage condition.
     - Serious
     - The transient drain at turn-on is the criterion.
     - tank bench: the small-signal ring lies below f0 at every code, and the
       code sweep shows no code with the drain near vss at turn-on. The
       calibration of the ring against zero-voltage switching could not be
       made, because no code reaches it. The stack bench takes its place as
       the measure of the drain's load. Open.
   * - 18
     - The bank's fixed part was three times its span.
     - Serious
     - No divider, shunt switches to vss when on, off bias at 0.75 vdd.
     - bank bench: span 201 fF and Con/Coff 2.49 at tt (2.38 to 2.61 over the
       corners), Q of every bit 18 at slow and 23 or more at tt and
       slow_cold. The floor of 2 is met, the aim of 3 is not.
   * - 19
     - The power chain assumed a network 0.7 dB better than measured.
     - Serious
     - Chain rebuilt from runs with the choke and stack loss priced.
     - cal prints the amplifier's supply split into switch and core,
       choke and network power at every corner. At slow
       the amplifier draws 28.4 mW for 6.3 mW out, of which 18.0 mW is lost
       in the switches and core, 2.7 mW in the chokes and 1.5 mW in the
       network.
   * - 20
     - The cascode gate window rested on a threshold drop the circuit does
       not show.
     - Serious
     - Three-diode lv clamp on the gate.
     - stress bench at fast, split into a search run and a stop-event run
       at code 8: 0.9906 of the rating on the bank MSB's code inverter in
       the stop run, from the rails ringing through the package. With the
       rails damped (doc/sizing.rst, section 6) the stop run reads 0.9224
       on the gate pump, and the search run 0.9946 on the comparator's
       MSB trim switch, whose gate line is kicked above vdd_aux through
       the switch at the strobe (first circuit 1.11). Met with under 1 %
       of margin (signoff/pending, trim_kick).
   * - 21
     - The capacitance, span and on-resistance rows did not close together.
     - Serious
     - One width table at slow (doc/sizing.rst).
     - Stack on-resistance about 9 ohm at slow against 7 ohm. The PAE is
       nearly flat over the codes (about one point at tt), so the corner
       optima are not resolved by the bank. Open.
   * - 22
     - Neighbouring codes differed by about 1 mV at the detector.
     - Serious
     - det swing raised, 6-bit trim near 0.5 mV, vote over three strobes.
     - detector bench: det_slope 0.86 at slow. The trim unit is 0.6 mV to
       1.2 mV over the corners (calibration-path runs). The code sweep gives
       0.4 mV to 3 mV of det between the PAE optimum and its neighbours,
       below three times the trimmed offset plus three sigma of noise. Open.
   * - 23
     - The simulation-time budget did not follow from the schedule.
     - Serious
     - 4 ps maximum step (doc/sizing.rst, section 4), reltol 1e-3 in the
       whole-amplifier benches, trim inside the settling wait.
     - ngspice cut trtol to 1 beside the logic's bridges. With trtol 7 kept
       and an 8 ps step, cal runs 2.2 times faster for 0.003 dB of Pout.
       A drive without breakpoints and looser absolute tolerances then cut
       the Newton iterations by 21 % for 0.004 dB against a 1 ps step, and
       16 ps steps saved nothing (doc/sizing.rst, section 4). The stress
       bench is split into a search run and a stop-event run from a settled
       state, run side by side. The stability and start-up runs were
       shortened and the offset bisection runs with trap in 7 steps. Each
       cal still runs 9 to 11 search steps to 782 ns to 942 ns, 18 to 30
       CPU minutes a corner on a full machine, and the sign-off's CPU time
       is over budget (README). Open.
   * - 24
     - The start-up doubler was added on a mistuned network.
     - Minor
     - Bootstrap re-tested, pump kept with a clamp after it.
     - Design run, ideal drive, gate at vdd: the drain peaks at 1.41 V at
       slow and the rectified peak stays below the gate, so the bootstrap
       alone does not start. startup bench with the pump: 80 ns at tt,
       135 ns at slow, 145 ns at slow_cold, 55 ns at fast.
   * - 25
     - A fresh machine could not pass the tests with the README's commands.
     - Minor
     - ``make test`` installs the Python packages, CI installs Icarus by apt
       where it is missing.
     - ``make test`` on a clean clone with an empty HOME (CI).
   * - 26
     - The bootstrap ties the slow gate to the fast stress window.
     - Serious
     - Three-diode lv clamp on the gate, fed by the drain peak and the pump.
     - cal with the first (nmos) clamp: gate 1.58 V at slow, 1.71 V at
       slow_cold, 1.70 V at fast; the pmos clamp holds 1.55 V at slow and
       1.65 V at fast (design run). The clamp is flat over the corners
       rather than falling from slow to fast.
   * - 27
     - The alpha gain came with uncounted capacitance.
     - Serious
     - Alpha counted in the drain capacitance.
     - Stack probe at slow (design run) with alpha 0.25 and 0.5 and the
       network retuned for its load: lower efficiency than no alpha in every
       case, so no coupling capacitor is used.
   * - 28
     - The 1.0 pF row was priced at the 0.8 pF network's efficiency.
     - Serious
     - Capacitance row set by the chosen network's ideal-switch run.
     - Ideal-switch run of the transformer network: zero-voltage switching
       near 0.85 pF a drain, 30 mW to 34 mW at tt and 49 % to 53 % drain
       efficiency at slow. With the real stack the efficiency optimum lies
       away from zero-voltage switching (doc/sizing.rst, section 2).
   * - 29
     - The transformer balun changes the load the rows were written at.
     - Serious
     - Rows restated at the transformer's load, inter-winding capacitance
       carried in its model.
     - cal: h2 -32.8 dBc at tt with coupling 0.75 and 40 fF at each hot end
       (stretch row, unmet).
   * - 30
     - A 4-bit trim at 0.5 mV covered only +-3.75 mV.
     - Serious
     - 6-bit trim, successive approximation with a vote of up to three
       strobes a bit.
     - Twin trim units (doc/failures.rst, 3.8). Calibration-path runs: range
       -39.9 mV to +23.9 mV at tt, -23.1 mV to +14.6 mV at slow_cold and
       -46.9 mV to +28.9 mV at fast, covering three sigma on both sides at
       every corner, with a unit of 0.6 mV to 1.2 mV. offset bench at tt:
       untrimmed sigma 2.96 mV over 30 samples, mean -5.9 mV (the trim's
       fixed part). The trim, run on two mismatch samples, left -0.9 mV and
       -0.7 mV, so the residual has a fixed part of about one unit; its
       30-sample run was not made. Range met, residual open.

Finding 4 is decided by the code sweep of the retuned circuit (``make
sweep``, schematic, doc/sizing.rst, section 5). At tt the PAE peaks at code
7 while det falls monotonically from code 0 to code 15, and at slow_cold the
PAE peaks at code 5 while det peaks at code 0, and at fast the PAE peaks
at code 7 and det at code 1. Only at slow do the two maxima lie close (det
at code 8, PAE at code 10). The detector at rf_out
does not peak at the PAE optimum, so the sensed quantity must change. This
stays open on signoff/pending (pae_optimum).

6. Findings on the retuned circuit
----------------------------------

The fourth round read the retuned circuit with its signal-path runs at
slow, one change at a time. The repairs were run through ``signoff run
signoff/lastune.toml`` on the schematic, and the sizing runs behind them are
design runs in doc/sizing.rst, sections 3 and 7. The following table gives
the findings on the core, driver and chokes.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and outcome
   * - 31
     - The isolated well's p-well to deep n-well junction sits on the switch
       node and is charged every cycle (+7.96 dBm at slow, code 8, against
       +8.41 dBm with the deep n-well on 20 kohm).
     - Serious
     - Deep n-well fed through a 20 kohm rppd.
     - Stack bench at slow by hand, well changed alone: 1.35 pF, 4.05 mS
       and 9.0 mW of stack loss a drain against 1.59 pF, 6.40 mS and
       13.9 mW (doc/sizing.rst, section 3). startup
       and cal print each junction's largest forward voltage: under 30 mV
       at every corner over power-up, the search and settling. The stop
       events at fast (stop deck by hand): under 4 mV.
   * - 32
     - The chokes' Q 15 series model puts 6.1 ohm of RF resistance in their
       DC path.
     - Serious
     - Each choke keeps Q 15 at f0 and carries 2.68 ohm at 27 C derived from
       its winding (README, doc/sizing.rst, section 1.1).
     - tank bench by hand at every corner: Q 15.00 for each choke and
       winding, chokes' DC resistance 2.68 ohm at tt, 3.27 ohm at slow and
       2.20 ohm at -20 C. Signal path at slow, code 8 (design run, other
       parts as landed): +8.20 dBm and 19.95 % PAE against +7.96 dBm and
       19.1 %. cal at slow: 1.6 mW in the chokes against about 2.6 mW in the
       landed circuit.
   * - 33
     - Each switch gate stands above vdd/2 for 58 % to 60 % of the period
       at slow, so both switches conduct together.
     - Serious
     - Pre-stage pmos 26 um, pass gate 1.2 um and 2.3 um, final nmos half
       the final pmos (doc/failures.rst, 2.10 to 2.12).
     - driver bench by hand at every corner: duty 51 % to 54 %, 5.7 ps of
       overlap a transition at fast, overlap rather than gap at slow_cold
       (16 ps), 4.74 mW at slow, turn-off 8.8 ns to 14.6 ns. Unmet: 94 ps
       rise at slow against 70 ps, and 6.83 mW at tt against 6 mW with the
       final stage scaled to the wider switch (signoff/pending).
   * - 34
     - The pump, not the drain, holds the cascode gate, and with the pump
       cut the gate falls to 1.25 V at slow.
     - Serious
     - Cross-coupled hv doubler on both drains (lift) feeds the gates
       through 20 kohm, the pump reaches the gate through an lv pmos switch
       that opens once lift is up (doc/sizing.rst, section 3).
     - cal prints each path's DC current into the gate: from lift 41.4 uA
       at tt, 16.9 uA at slow, 17.2 uA at slow_cold and 69.3 uA at fast,
       from the pump 0.011 uA or less. Design run with the pump's path cut
       at 150 ns: +9.156 dBm in both runs at slow and +12.94 dBm in both at
       fast.
   * - 35
     - With the well on its resistor the switch node peaks at 1.73 V at
       fast, code 0.
     - Serious
     - Shunt clamp (two lv pmos sensing into a 200 um hv shunt) that sits
       about 0.13 V lower at fast than at slow for equal current.
     - cal: gate 1.65 V at slow and 1.50 V at fast. Signal path at fast,
       code 0 (design run): switch node 1.43 V. stress at fast over the
       search and the stop events: switch node 1.46 V, worst device of the
       whole amplifier 0.987 of its rating (the comparator's trim line). The
       start-up pump's lv switch first reached 1.048 (doc/failures.rst,
       1.26).
   * - 36
     - The PAE row does not close with real parts (about 3.5 points short
       of 28 % at slow).
     - Serious
     - Levers priced one at a time at slow (doc/sizing.rst, section 7);
       switch and cascode 1.2 times wider with turns ratio 1.15 taken.
     - cal at slow on the schematic: +9.13 dBm and 23.5 % PAE on code 4,
       so the output row is met and the PAE row stays 1.5 points short
       before extraction. No priced lever raises both.
   * - 40
     - A 54 % duty at fast means about 16 ps of overlap a transition.
     - Minor
     - Duty at fast read against overlap in the driver bench.
     - driver bench at fast: 51.4 % duty with 5.7 ps of overlap a
       transition.

The same round read the calibration on the repaired circuit. Its findings
were closed by the code sweep (doc/sizing.rst, section 5), the logic's
bench (rtl/hill_climb_tb.sv, run by ``make test``), the trim bench and a
sign-off run. The following table gives them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and outcome
   * - 37
     - The detector's optimum and the PAE optimum sat at opposite ends of
       the range at tt (ideal drive).
     - Serious
     - Detector kept at rf_out, decided from the code sweep of the
       repaired circuit with its real driver.
     - Code sweep at every corner, 300 ns a code: Pout, PAE and det all
       peak at code 0 at tt, slow, slow_cold and fast, so det's maximum is
       the PAE optimum at every corner. Design runs without the fixed
       drain capacitor move the PAE optimum to about code 3 at tt and slow
       while det stays at code 0, and lose 0.16, 0.33 and 0.14 points of
       PAE at tt, slow and fast, since the bank's on bits are lossier than
       the fixed MIM capacitor. The fixed part stays. No other detector
       node was tried.
   * - 38
     - The climb ran to the end of the range at tt in 9 steps.
     - Serious
     - Climb that keeps the range where the optimum can lie, with two-code
       steps while three or more codes are left and single steps after,
       the codes above mid-scale entered at 11, at most six samples.
     - Logic bench in Icarus (``make test``): 58 cases, every
       single-peaked curve (peaks at each code, plain and skewed) within 6
       steps, monotone falling and rising 5 steps each, flat ends on code
       8, abort and reset cases. calpath bench by hand at tt, the
       transistor-level calibration path with the logic in d_cosim on a
       stand-in output falling or rising monotonically (0.001 dB a code
       squared about code -15 or 30): code 0 at 562 ns and code 15 at
       552 ns after en. cal at every corner in CI: 5 steps to code 0,
       done 592 ns after power-up. The tt optimum stays at code 0
       (finding 37), since placing it near mid-scale costs PAE.
   * - 39
     - CI missed its budget even with every bench at its cap.
     - Serious
     - Shorter climb (finding 38), stress search run cut with it, one CPU
       budget table in the README with a line for every bench, built or
       owed.
     - Clean-clone CI run: 17.9 minutes and 100 CPU minutes on 8 cores,
       against 25.6 and 121 before. Its cal runs took 8.1, 6.1, 6.1 and
       11.1 minutes at tt, slow, slow_cold and fast, done at 592 ns
       against 822 ns to 952 ns before, and stress at fast 15.4 minutes.
       The stack bench finishes at slow_cold in 1.5 CPU minutes (by hand:
       1.88 pF, 6.76 mS). README table: 104.1 CPU minutes built and 185.3
       with every owed bench (estimates).
   * - 41
     - The trim range was lopsided at slow_cold (-23.1 mV to +14.6 mV).
     - Minor
     - Local two-inverter drivers on every trim switch gate, sized a unit
       at a time, fixed part 25 units instead of 32, 38 never-on units,
       units 0.85 um long (doc/failures.rst, 3.16 and 3.17).
     - Trim runs by hand, codes 0, 32 and 63: -24.9 mV to +29.3 mV at tt,
       -21.6 mV to +24.3 mV at slow, -16.2 mV to +18.8 mV at slow_cold and
       -28.6 mV to +35.2 mV at fast, so three sigma of the 5 mV untrimmed
       offset is covered on both sides at every corner. The unit is
       0.56 mV to 1.01 mV (signoff/pending, trim_unit). Trim bench over 30
       mismatch samples at tt, with the unit the logic adds after the last
       bit: residual mean +0.51 mV, sigma 0.26 mV, worst +0.96 mV, trim
       codes 19 to 33 (design run, sweep/design_runs/trim_samples.py). At
       slow_cold: mean +0.36 mV, sigma 0.20 mV, worst +0.88 mV, codes 17 to
       34. offset bench at tt:
       untrimmed sigma 3.29 mV, det held at 0.64 vdd (0.77 V), below
       det in operation. stress at fast: the trim lines are no
       longer the worst devices (0.93 on the LSB switch), and the worst of
       the amplifier is 0.953 on the comparator's SR latch.
   * - 42
     - The model must carry det drift.
     - Minor
     - Settled sweep rerun with det drift per code.
     - Code sweep at every corner: det drift between the last two
       40-period windows is 0.001 mV or less at tt and under 0.07 mV at
       slow, slow_cold and fast, in each corner's table for the model.

7. Findings on the drawn core
-----------------------------

Drawing the core changed the block list, so the split and the extracted
netlist were read the same way before the sign-off was moved onto them. The
runs are ``signoff sim`` and design runs at slow unless named, with the core
extracted from its layout (doc/layout.rst). The following table gives the
findings.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and outcome
   * - 43
     - The extraction gives no device for a well junction, so a drawn core
       holding the isolbox of each cascode well could never match its
       schematic. The pump, lift and gate clamp would also have to be drawn
       before any row could run on the extracted core.
     - Serious
     - The drawn cell pa_core holds the switches, cascodes, fixed drain
       capacitors and bank. The gate bias, lift, pump, the wells' isolbox
       models and their 20 kohm resistors moved to the schematic cell
       pa_bias, on the core's new ports bias, mid and dnw of each half.
       The core's estimated wire loads were removed with the split.
     - LVS match on pa_core. cal at tt on the split schematic, before the
       layout: +11.51 dBm, 27.9 % PAE, 50.5 mW, code 0 in 5 steps (was
       +11.46 dBm and 49.7 mW with the wire estimates).
   * - 44
     - Magic writes one MOS instance a finger, while the kit's models take
       a multi-finger device's finger count from ng. The two forms differ:
       a 384 um lv nmos shows 0.62 pF of gate capacitance at 1.2 V with
       ng=16 and 0.77 pF as sixteen single fingers, and cal at slow gave
       +9.97 dBm and 27.3 % PAE on the instance a finger netlist against
       +9.13 dBm and 23.6 % with the fingers merged.
     - Serious
     - ``make layout`` merges each drawn device's fingers into one
       instance with ng and its summed diffusion areas, and the parallel
       wiring capacitors into one (lastune/fingers.py, tested in
       tests/test_fingers.py). Both configurations simulate that netlist
       through their ``extracted`` key. It holds all of Magic's
       capacitance. The lower figures are the ones signed off.
     - cal at slow on the merged netlist: +9.13 dBm, 23.6 % PAE, 34.5 mW,
       code 0 in 5 steps. The held-code sweep deck at code 0 gives the same
       figures within 0.001 dB (design run).
   * - 45
     - The instance a finger netlist doubled cal's run time at slow (12
       minutes against 6 on the schematic), which would take CI past its
       200 CPU minutes.
     - Serious
     - Merged fingers (finding 44): 32 MOS instances in the core instead
       of 145.
     - The Run time table in the README, from the clean-clone CI run.
   * - 46
     - The kit's deep n-well ring generator leaves its top band of thick
       oxide 0.85 um wide after rounding, against the 0.86 um minimum.
     - Minor
     - The script draws the top tap and its well 10 nm deeper.
     - DRC with the kit's KLayout deck: no error.
   * - 47
     - The core_stress row rates every device of the core, while a bench
       with the driver, bias and calibration path around it would rate
       theirs too.
     - Minor
     - ``lastune.stress --within xdut.xcore`` rates only the devices under
       the core's instance (tested in tests/test_stress.py).
     - core bench at fast, code 8, power-up and stop events: 0.984 on a
       switch, whose drain (mid) peaks at 1.57 V against 1.6 V. The
       cascodes peak at 2.06 V across drain and source (0.69).
   * - 48
     - A planted slip that draws the cascode on the substrate with its
       body at vss in both views passes DRC and LVS.
     - Minor
     - None in the design. The core bench at fast gave 0.951 for it on
       the instance a finger netlist (2.85 V from the cascode's drain to
       its body), inside the rating,
       so the isolated well is kept for the loss it saves at slow
       (finding 31) and is guarded by LVS, which fails when its tie is
       left out (planted fault well_tie).
     - core bench at fast on the slip, design run on the instance a
       finger netlist: 0.951. Not rerun on the merged netlist.
   * - 49
     - At ff, 1.08 V, 85 C, a crossing inside the specification's ranges,
       the gate clamp holds the cascode gate at 1.25 V and cal gives
       +8.21 dBm (schematic, doc/crossings.rst).
     - Serious
     - None yet. A clamp that follows the switch node's peak rather than
       two thresholds is proposed. A gate held at 1.45 V by an ideal
       source gave +9.55 dBm there (design run, ideal element, outside
       CI).
     - signoff/pending, crossing_fast_hot_low. The case becomes a corner
       of signoff/lastune.toml once mended.
   * - 50
     - Mismatch of the switch pair spreads h2 widely: at tt the 30 seeds
       give a mean of -35.1 dBc, a sigma of 3.3 dB and a worst of
       -27.6 dBc against -36.9 dBc nominal (signal path at code 0,
       schematic, doc/mismatch.rst).
     - Minor
     - None, h2 is a stretch row. The spread comes mostly from the kit's
       per-device length and width terms, which do not shrink with area.
     - Design run over 30 seeds, doc/mismatch.csv.
   * - 51
     - cal at tt, 1.08 V, 85 C gave +8.79 dBm: one 16-finger cascode
       instance carries 46 ohm of model gate resistance.
     - Serious
     - Cascode drawn as two 16-finger devices of 24 um (20 ohm).
     - cal there: +9.85 dBm.
   * - 52
     - The offset figure gave no det level, and the bench's comment put
       0.64 vdd at det in operation.
     - Minor
     - Level stated beside the figure; det at tt is 0.84 V to 0.89 V.
     - Schematic code sweep at tt, doc/code_sweep_tt.csv.
