.. ---------------------------------------------------------------------------
.. layout.rst   drawn switch, cascode and bank core
.. ---------------------------------------------------------------------------

Core layout
===========

1. Floorplan
------------

The drawn core (cell pa_core) holds both switches, both cascodes, the fixed
0.1 pF drain capacitors and the 4-bit bank. The p half sits on the left and
the n half is the same cell mirrored about the differential axis, with the
bank between them. The core measures 198 um by 109 um. The picture
below is made from the built GDS by ``python3 layout/plot.py
build/gds/pa_core.gds doc/pa_core_layout.png``.

.. image:: pa_core_layout.png

``make layout`` builds the core from ``layout/pa_core.tcl``, which sources
``layout/pa_bank.tcl``. Both place the kit's device generators in Magic
and join them with hand-written wires. Magic writes the GDS, and
``layout/gds_fix.py`` adds the implant layers (EXTBlock on rppd and rhigh,
nSD on rhigh) that Magic leaves off the poly resistors. The GDS, the
extraction and the netlists are build products and are not kept in the
repository.

The cascodes' gate bias, the lift doubler, the start-up pump and the
isolated wells' junctions and resistors stay schematic in cell pa_bias. The
extraction gives no device for a well junction, so the kit's isolbox model
of each cascode well sits in pa_bias on the core's ports mid_p, mid_n, dnw_p
and dnw_n.

2. Switch and cascode
---------------------

The following table gives the devices of one half as drawn.

.. list-table::
   :header-rows: 1

   * - Device
     - Generator
     - Fingers
     - Finger width
     - Length
   * - Switch
     - sg13_lv_nmos, guard ring to vss
     - 16
     - 24 um
     - 0.13 um
   * - Cascode
     - sg13_hv_nmos, two devices stacked, guard rings to mid, in the kit's
       deep n-well ring
     - 2 x 16
     - 24 um
     - 0.45 um
   * - Fixed drain capacitor
     - cap_cmim, bottom plate on vss
     - 1
     - 8.2 um
     - 8.2 um

Few, wide fingers keep the simulated netlist small. Each device's source
and drain stripes are tapped by Metal2 straps 1.0 um high on a 1.6 um pitch
that alternate between source and drain, so no stripe carries current along
more than one strap pitch. Three Metal3 buses collect the straps: vss at the
outer edge, mid between switch and cascode, and drain on the bank's side,
where a via stack lifts the drain to a TopMetal1 bar that meets the bank's
drain spine. Both gate bars of the switch run to a Metal2 spine at the outer
edge (gate_p). The two cascode devices stand one above the other with their
guard rings abutting: the upper device's top gate bar leaves at the top
(bias_p), and the facing gate bars between the devices are joined on Metal2
and rise on a Metal3 spine to the same strap. The straps that tap the
cascodes' sources also tap their guard rings, which ties the isolated
p-well to mid. The kit's ring generator left the top band
of thick oxide 5 nm short of its 0.86 um minimum after rounding, so the
script draws that tap and its well 10 nm deeper.

2.1 Cascode grouping
~~~~~~~~~~~~~~~~~~~~

The kit's sg13_hv model gives each instance a gate resistance: a fixed part
(rgo, 35 ohm) and the poly's part, which falls with the finger count and
rises with the finger width. Sign-off simulates each drawn device as one
instance (section 4), so the drawing sets the resistance. Behind it the
drains' swing pulls the cascode's gate off the level that the 3 pF hold in
pa_bias sets. The following table gives the gate resistance at 2.44 GHz of
768 um of cascode grouped in several ways (``python3
sweep/design_runs/cascode_rg.py typ_hot_low``, an AC run of the devices
alone at typical, 1.08 V, 85 C, gate at 1.46 V, design run) and cal's output at typical,
1.08 V, 85 C with the code held at 0 (``python3
sweep/design_runs/held_codes.py typ_hot_low --codes 0 --cells DIR``, on the
extracted netlist of one 16-finger cascode with its cascode instances
rewritten by hand, design runs). The two rows with the gate held replace
the clamp in pa_bias by an ideal source through 10 ohm, so they only price
the gate's level against its hold.

.. list-table::
   :header-rows: 1

   * - Cascode, a half
     - Gate resistance (ohm)
     - Pout (dBm)
     - PAE (%)
     - Supply (mW)
   * - One device, 16 fingers of 48 um
     - 45.6
     - 8.79
     - 22.6
     - 33.2
   * - The same, gate held at 1.55 V
     - 45.6
     - 8.86
     - 21.5
     - 35.4
   * - The same, gate held at 1.65 V
     - 45.6
     - 9.14
     - 21.5
     - 37.8
   * - Two devices, 8 fingers of 48 um each
     - 28.1
     - 9.55
     - 25.6
     - 34.9
   * - Four devices, 4 fingers of 48 um each
     - 19.4
     - 9.82
     - 26.7
     - 35.7
   * - Two devices, 16 fingers of 24 um each (drawn)
     - 20.2
     - 9.89
     - 26.9
     - 36.0
   * - Three devices, 16 fingers of 16 um each
     - 12.9
     - 10.06
     - 27.6
     - 36.5
   * - Sixteen devices of one 48 um finger
     - 12.8
     - 9.96
     - 27.3
     - 36.1

The hold, not the level, sets the output there: a gate held 0.19 V higher
by an ideal source gains 0.35 dB, while halving the gate resistance gains
about 1.1 dB and 4 points of PAE. Two stacked devices of 16 fingers of
24 um keep the column's width, add 2.1 um of height and one gate joint, and
give 20.2 ohm. Three devices would add 0.17 dB for a second joint and
another 2.1 um.

3. Bank
-------

Each side of the bank holds 15 unit capacitors of 5.4 um by 5.4 um (44 fF)
in the inner 3 by 5 of a 5 by 7 array on a 7.2 um pitch, with a ring of 20
dummies around it. The bits are placed in common centroid, as the following
table shows (rows from the top, bit number in each unit).

.. list-table::
   :header-rows: 0

   * - 3
     - 2
     - 3
   * - 3
     - 1
     - 3
   * - 2
     - 0
     - 2
   * - 3
     - 1
     - 3
   * - 3
     - 2
     - 3

The n side is the p side mirrored. The dummies have both plates on their
side's drain, so LVS drops them. Each row's top plates are joined on a
TopMetal1 stripe, and a spine at the outer edge joins the stripes to the
drain, which keeps every plate under the size that needs slits. Each
bottom plate drops to a Metal4 track that runs to its bit's Metal3 bus
beside the switches. The series switches (24 um fingers, two a unit) and the
shunts (8 um fingers) stand in one column between the arrays, with bit 0 at
the bottom. The code drivers sit below the column and the bias resistors
stand upright on either side of them.

The schematic follows the drawing: a bit of weight n holds n unit
capacitors a side, its series switch has 2n fingers and its drivers at most
12 um fingers. At tt the bank bench gives 333.7 fF with every bit on and
115.3 fF with every bit off against 330.6 fF and 112.6 fF for one plate a
bit (schematic, benches/bank.sp). The unit plates add 0.6 % to 1.3 % of
capacitance through their perimeter, and the wider fingers add 1.4 % to
6.1 % of off capacitance through their diffusion.

4. Verification
---------------

``signoff run signoff/pa_core.toml`` runs the kit's KLayout DRC deck, LVS
of Magic's flattened extraction against cells/pa_core.spice, the core
bench and the planted faults, and ends SIGNOFF PASS in the clean-clone CI
run. Density and antenna rules are not run. The following table gives
the outcome.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit's KLayout deck
     - no error
   * - LVS
     - 60 devices and 16 ports match
   * - Planted faults
     - clamp_sense caught by core_stress (1.301), well_tie caught by LVS
   * - Extraction
     - capacitance only, 1.32 pF of wiring capacitance in all
   * - core_stress, fast, code 8, power-up and stop events
     - 0.884 (a bank bit's gate driver, 1.41 V from gate to drain against
       1.6 V); the switches' drains peak at 1.35 V

The core bench (``benches/core.sp``) runs the extracted core with the
driver, the output network, the bias cell and the calibration path's
schematics at fast, with the code held at 8, through power-up, the RF input
stopping and restarting, and en falling, and rates every device of the core
(``python3 -m lastune.stress --within xdut.xcore``).

Magic writes one MOS instance a finger. The kit's MOS models take the
finger count of a multi-finger device from ng, and at tt a 384 um lv nmos
shows 0.62 pF of gate capacitance as one instance with ng=16 and 0.77 pF as
sixteen instances of one finger (operating point at 1.2 V, 1 MHz, design
run). On the core as first drawn, with each cascode one device of 16
fingers of 48 um, the cal run at slow gave +9.97 dBm and 27.3 % PAE on the
instance a finger netlist and +9.13 dBm and 23.6 % on the same netlist with
its fingers merged. ``make layout`` therefore merges the fingers of each
drawn device into one instance with ng and its summed diffusion areas, and
the parallel wiring capacitors into one (``python3 -m lastune.fingers``),
and both configurations simulate that netlist through their ``extracted``
key. It holds all of Magic's capacitance, and cal runs about half as long
on it. Magic's flat netlist does not say which drawn device a finger
belongs to, so parallel fingers past 16, the most that any drawn device
holds, are dealt into instances of 16: each cascode stays two instances, as
drawn. The merge fails if a generated device in build/gds has more than 16
fingers or a set of parallel fingers is no whole number of 16-finger
devices.

5. Extracted figures
--------------------

The rows that the specification sets on the extracted core are given in
the README's table, from cal on the merged extracted netlist. Every other
bench of signoff/lastune.toml that includes the core simulates the same
netlist. The cal run at slow gives +10.13 dBm and 27.9 % PAE on code 0, so
pout_slow is met by 1.13 dB and pae_slow by 2.9 points. Of the amplifier's
31.4 mW there, 10.3 mW reaches the load, 16.4 mW is lost in the switches
and cascodes, 2.0 mW in the chokes and 2.7 mW in the network, since no code
switches at zero voltage. At typical, 1.08 V, 85 C (row function_hot_low)
cal gives +9.85 dBm and 26.8 % PAE on code 1 after 6 steps.
