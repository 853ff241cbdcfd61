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
bank between them. The core measures 198 um by 107 um. The picture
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
     - sg13_hv_nmos, guard ring to mid, in the kit's deep n-well ring
     - 16
     - 48 um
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
edge (gate_p), and the cascode's top gate bar leaves at the top (bias_p).
The straps that tap the cascode's sources also tap its guard ring, which
ties the isolated p-well to mid. The kit's ring generator left the top band
of thick oxide 5 nm short of its 0.86 um minimum after rounding, so the
script draws that tap and its well 10 nm deeper.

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
     - 58 devices and 16 ports match
   * - Planted faults
     - clamp_sense caught by core_stress (1.455), well_tie caught by LVS
   * - Extraction
     - capacitance only, 1.29 pF of wiring capacitance in all
   * - core_stress, fast, code 8, power-up and stop events
     - 0.984 (a switch, its drain at 1.57 V against 1.6 V)

The core bench (``benches/core.sp``) runs the extracted core with the
driver, the output network, the bias cell and the calibration path's
schematics at fast, with the code held at 8, through power-up, the RF input
stopping and restarting, and en falling, and rates every device of the core
(``python3 -m lastune.stress --within xdut.xcore``).

Magic writes one MOS instance a finger. The kit's MOS models take the
finger count of a multi-finger device from ng, and at tt a 384 um lv nmos
shows 0.62 pF of gate capacitance as one instance with ng=16 and 0.77 pF as
sixteen instances of one finger (operating point at 1.2 V, 1 MHz, design
run). The cal run at slow gave +9.97 dBm and 27.3 % PAE on the instance a
finger netlist and +9.13 dBm and 23.6 % on the same netlist with its
fingers merged. ``make layout`` therefore merges the fingers of each drawn
device into one instance with ng and its summed diffusion areas, and the
parallel wiring capacitors into one (``python3 -m lastune.fingers``), and
both configurations simulate that netlist through their ``extracted`` key.
It holds all of Magic's capacitance, and cal runs about half as long on it.

5. Extracted figures
--------------------

The rows that the specification sets on the extracted core are given in
the README's table, from cal on the merged extracted netlist. Every other
bench of signoff/lastune.toml that includes the core simulates the same
netlist. The cal run at slow gives +9.13 dBm and 23.6 % PAE, so pout_slow
is met by 0.13 dB and pae_slow stays 1.4 points short (signoff/pending).

Three levers were priced on the extracted core at slow with the code held
at 0, where the search settles, each changed alone against the base
(``python3 sweep/design_runs/held_codes.py slow --codes 0 --cells DIR`` on
a folder holding the merged netlist of each variant, design runs). The
following table gives them.

.. list-table::
   :header-rows: 1

   * - Lever
     - Pout (dBm)
     - PAE (%)
     - Supply (mW)
   * - None
     - 9.13
     - 23.58
     - 34.45
   * - Metal2 straps on a 2.4 um pitch (drain to mid 68 fF instead of 90 fF)
     - 9.14
     - 23.64
     - 34.48
   * - Driver final stage 85 um instead of 100 um
     - 9.01
     - 23.58
     - 33.51
   * - Balun primary 5.5 nH instead of 6.5 nH
     - 9.25
     - 23.88
     - 35.00

None closes the 1.4 points. The switches and cascodes dissipate 17.2 mW
of the amplifier's 29.1 mW at slow, because the drain still stands at
1.36 V when its switch turns on, so the row stays open with its best
figure.
