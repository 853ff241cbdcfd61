# lastune

lastune is a 2.44 GHz current-mode class-D power amplifier IP on IHP SG13G2 for the Bluetooth-band radio of a wearable patch monitor. Each sg13_lv switch sits under an sg13_hv cascode whose gate is biased from the core's own drains: a cross-coupled doubler lifts their swing above vdd, and a shunt clamp holds the gate where the switch node stays inside its rating at fast. A start-up pump on the switch drive only starts the gate and then lets go. A transformer balun carries the drains to the 50 ohm port, and a 4-bit cap_cmim bank across the drains is retuned at every start-up by a hill-climb search on the output detector.

```
 rf_in (50 ohm)
   |
 [pa_driver] --gate_p/gate_n--> [pa_core, drawn: lv switch + hv cascode x2, 4-bit bank] <--> [pa_bias: gate lift, pump and clamp, wells]
   | rf_on                              | drain_p / drain_n
   |                       [chokes to vdd_pa] [transformer balun] ---- rf_out --- 50 ohm
   |                                                             |
   |                                                  [pa_detector] det
   |                                                             |
   |                                             [pa_track_hold] best / now
   |                                                             |
   |                                         [pa_comparator, 6-bit trim] better
   |                                                             |
   +------------> [pa_logic_io] <---> [hill_climb, SystemVerilog in d_cosim] -- code, trim, track, strobe
```

The following table gives the specification's rows as measured by `signoff run signoff/lastune.toml` in the clean-clone CI run (Run time, below). The drawn core (pa_core) is simulated from its extracted layout, with capacitance only and its fingers merged (doc/layout.rst), and every other block from its schematic. No figure comes from the model. Every figure is from the bench named in its row, run at the corner of its column with the kit's models. Rows marked open are on `signoff/pending` with their reasons. The sign-off's own table calls every row of this configuration "on the schematic", although its netlists folder shows pa_core taken from the extracted netlist.

| Row | Limit | Bench | tt | slow | slow_cold | fast | State |
|---|---|---|---|---|---|---|---|
| function_tt | >= +9 dBm | cal | +12.04 dBm | | | | met |
| function | >= +9 dBm | cal | +12.04 dBm | +10.13 dBm | +11.35 dBm | +13.16 dBm | met |
| function_hot_low | >= +9 dBm at tt, 1.08 V, 85 C | cal | +9.85 dBm | | | | met |
| pout_slow | >= +9 dBm, extracted core | cal | | +10.13 dBm | | | met |
| pae_slow | >= 25 %, extracted core | cal | | 27.9 % | | | met |
| supply_power_tt | <= 55 mW | cal | 50.2 mW | | | | met |
| search_steps | <= 6 | cal | 5 | | | | met |
| h2 (stretch) | <= -35 dBc | cal | -36.4 dBc | -45.4 dBc | -40.5 dBc | -33.2 dBc | unmet at fast, gates nothing |
| pae_tt (stretch) | >= 40 % | cal | 31.7 % | | | | unmet, gates nothing |
| stability | <= 0.1, worst of four load phases | stab | 1.4e-6 (worst corner) | | | | met |
| startup | <= 200 ns | startup | | | 150 ns (worst corner) | | met |
| stress | <= 1.0 | stress | | | | 0.954 | met |
| comparator_offset | sigma <= 5 mV, 30 samples | offset | 3.29 mV, det held at 0.64 vdd (0.77 V), below det in operation | | | | met |
| core_stress (pa_core) | <= 1.0, extracted core at code 8 | core | | | | 0.884 | met |
| cal_code_error, cal_pout_loss | <= 1 LSB, <= 0.5 dB | model | | | | | open, model not built |
| model_agreement | <= 0.5 dB | agree | | | | | open, model not built |
| logic_bench, logic_reset | 0 | hill_rtl | | | | | open, bench not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | hill_flow | | | | | open, flow not built |

`signoff run signoff/pa_core.toml` ends SIGNOFF PASS: the kit's KLayout DRC deck finds no error, LVS matches, and both planted faults are caught. At tt the amplifier draws 50.2 mW in all (42.5 mW amplifier, 7.5 mW driver, 0.2 mW calibration path), takes -11.7 dBm at rf_in and settles on code 0 after 5 steps. Of the amplifier's supply, 16.0 mW reaches the load, 19.6 mW is lost in the switches and core, 2.7 mW in the chokes and 4.2 mW in the network. The search settles on code 0 after 5 steps at slow and slow_cold too, and on code 2 after 6 steps at fast, with 36.7 mW in all at slow. At tt with 1.08 V and 85 C (row function_hot_low) it settles on code 1 after 6 steps, at +9.85 dBm and 26.8 % PAE. Each cascode gate is fed from the drains' doubler alone once started: cal prints 44.6 uA into the gate from that path at tt, 20.4 uA at slow, 23.2 uA at slow_cold and 72.3 uA at fast, and 0.01 uA or less from the start-up pump, with the gate at 1.60 V, 1.66 V, 1.86 V and 1.50 V. Each cascode is drawn as two devices of 16 fingers of 24 um, since the kit's model puts a gate resistance on each instance and one 16-finger device of 48 um let the drains pull its gate off the bias (doc/layout.rst, section 2.1). The output at slow meets its row by 1.13 dB and the PAE by 2.9 points on the extracted core. The switches and cascodes dissipate 16.4 mW of the 31.4 mW amplifier supply at slow, since no code switches at zero voltage. The transformer's coupling factor (0.75) and inter-winding capacitance (40 fF at each hot end) are assumed values, not kit data.

The code sweep in doc/ (`make sweep`, schematic core before the layout, doc/sizing.rst section 5) holds each code for 300 ns at every corner. Pout, PAE and det all fall monotonically from code 0 to code 15 at every corner, so the detector's maximum is the PAE optimum, code 0, everywhere. No code switches at zero voltage: the drain sits at 1.30 V to 1.90 V at switch turn-on. Removing the fixed drain capacitor would move the PAE optimum toward code 3 but lower it by up to 0.33 points, because the bank's on bits are lossier than a fixed MIM capacitor, so the fixed part stays. The sweep has not been rerun on the drawn core, where cal settles on code 2 at fast and on code 1 at tt, 1.08 V, 85 C. The crossing corners (doc/crossings.rst) are design runs with the core extracted, and the mismatch runs (doc/mismatch.rst) are schematic design runs. At ff, 1.08 V, 85 C the output falls to +8.94 dBm, which is listed on `signoff/pending`.

## Blocks

The amplifier is built from the following blocks, one hand-written SPICE subcircuit a file in `cells/`.

| Block | Subcircuit | Content |
|---|---|---|
| Driver | pa_driver | Tapered sg13_lv inverter chains from one 50 ohm input, a pass gate in the complement path, a gated second stage, a final stage (100 um pmos, nmos at half of it) on a switched rail that holds each gate above vdd/2 for 51 % to 54 % of the period, RF sense (rf_on) and a common turn-off through matched resistors in about 10 ns |
| Core (drawn) | pa_core | 384 um sg13_lv switches (16 fingers) under 768 um sg13_hv cascodes (two devices of 16 fingers of 24 um each) in isolated p-wells, 0.1 pF fixed drain capacitance, 4-bit differential bank of 44 fF cap_cmim units in common centroid with sg13_hv series and shunt switches; drawn in Magic (doc/layout.rst) |
| Bias | pa_bias | Cascode gates fed through 20 kohm from a cross-coupled hv doubler on the drains (lift) and held by a shunt clamp (two lv pmos sensing into a 200 um hv shunt), a start-up pump on the switch drive behind an lv pmos switch that opens once lift is up, the cascode wells' junctions (isolbox) with their deep n-well on 20 kohm |
| Output network | pa_choke, pa_balun | 6 nH chokes of Q 15 at f0 on their own DC resistance (table below), transformer balun (6.5 nH primary across the drains, turns ratio 1.15, coupling 0.75, 40 fF inter-winding at each hot end, 1.5 pF series capacitor to the port), balun windings of Q 15 as a series resistance, every inductance scaled by lspread |
| Detector | pa_detector | 0.6 pF cap_cmim from rf_out into a 120 um sg13_hv source follower biased by a replica, 2 pF hold and two RC sections |
| Track-and-hold pair | pa_track_hold | Two transmission-gate cells with half-size dummies and 0.2 pF holds |
| Comparator | pa_comparator | nmos-input StrongARM latch, NOR SR latch, 6-bit offset trim against a fixed 25 units, each unit with a twin on the other input and each switch gate on a local driver |
| Logic interface | pa_logic_io | sg13_lv buffers between the d_cosim bridges and the analog pins |
| Search logic | hill_climb (rtl/) | Offset trim by successive approximation with a vote of up to three strobes a bit on holds taken once after the settling wait, then a climb from code 8 in two-code and one-code steps with the same vote on every comparison |
| Top level | lastune | The analog blocks above, MIM decoupling on each of the three rails with a damping branch (a MIM decap behind an rsil resistor near the rail's impedance) against the package's 1 nH, and estimated wire loads |

Each drain choke is modelled as an octagonal TopMetal2 spiral, and its DC resistance is derived from that winding, while an inductor across a resistor in series gives the rest of its resistance at f0 so that Q is 15 there at every corner. The turns and diameter follow from the modified Wheeler expression for an octagon (Mohan and others, "Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999), and the resistance from the TopMetal2 sheet resistance of 11 mohm per square at 27 C with 3800 ppm/K, a TopMetal1 crossing at 18 mohm per square and a 49-via TopVia2 array at each end (SG13G2 Process Specification, sections 2.13 and 2.14). The following table gives the winding for the 6 nH choke in use and for larger ones (doc/sizing.rst, section 1.1), and the tank bench prints each inductor's Q at f0 and the chokes' DC resistance.

| Choke | Turns | Width / space | Outer / inner diameter | Length (TopMetal2 + crossing) | DC resistance, 27 C / 85 C | Q at 2.44 GHz |
|---|---|---|---|---|---|---|
| 6 nH (as used) | 4.53 | 15 um / 2.1 um | 301 um / 151 um | 3.39 mm + 105 um | 2.68 ohm / 3.27 ohm | 15.0 |
| 8 nH | 4.98 | 15 um / 2.1 um | 332 um / 166 um | 4.11 mm + 113 um | 3.23 ohm / 3.94 ohm | 15.0 |
| 10 nH | 5.36 | 15 um / 2.1 um | 358 um / 179 um | 4.77 mm + 120 um | 3.72 ohm / 4.55 ohm | 15.0 |
| 12 nH | 5.69 | 15 um / 2.1 um | 381 um / 191 um | 5.39 mm + 125 um | 4.19 ohm / 5.11 ohm | 15.0 |

Both holds track the detector from the moment en and rf_on are both high and are held once, 100 ns later. The trim then strobes its six bits back to back on those equal holds and adds one unit after the last bit, so that equal holds are called worse. The climb starts from code 8 about 250 ns after en and rf_on and keeps the range of codes where the optimum can still lie. It tries code 6 first, enters the codes above mid-scale at 11 after a worse first step, steps two codes while three or more are left on the side it moves to and one code otherwise, and stops when only the best code is left. Every single-peaked curve settles within 6 steps and 6 samples (logic bench, `make test`), and the search ends at most 670 ns after en and rf_on.

## Set-up and use

The project needs the machine's ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip and KLayout's Python module, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run that ends in SIGNOFF PASS is signed off, and a run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the search logic for d_cosim and the drawn core, and runs the whole amplifier at typical (bench cal) |
| `make layout` | Builds the core's GDS from `layout/pa_core.tcl` in Magic, extracts it and writes the merged netlist `build/gds/pa_core.spice` |
| `make test` | Builds the logic and runs the measurement tests and the logic's Icarus bench |
| `make signoff` | Runs `signoff run signoff/lastune.toml` |
| `make sweep` | Runs the 16-code sweep at every corner and writes `doc/code_sweep_CORNER.csv` and `.png` |

`bash .ci/run` installs Icarus Verilog where it is missing, builds the logic and the drawn core from source, runs `make test` (which installs the Python packages), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Benches without a row (driver, tank, stack, bank, detector, calpath, trim) are not run by `signoff run`; their figures in doc/ come from `python3 sweep/design_runs/bench_by_hand.py BENCH CORNER`.

### Run time

CI may run on a 2-core machine and must finish there within 120 minutes, so the sign-off's CPU time is held under 200 minutes and its wall time on 8 cores under 45 minutes. A clean-clone `bash .ci/run` (8 cores, empty HOME, CI=true, nothing else running) of the commit that drew each cascode as two devices took 36.0 minutes and 149.5 CPU minutes (user 8926 s, system 42 s), with `make test` passing 100 tests, signoff/lastune.toml ending SIGNOFF OPEN on its pending items and signoff/pa_core.toml ending SIGNOFF PASS. On 2 cores the built benches and the owed estimates below come to about 93 minutes of simulation, inside CI's 120 minutes with little to spare. The following table gives the CPU time of every bench, built or owed. Built lines are the times of the run folders in that CI run, each run on one thread with all eight cores busy. Owed lines are estimates.

| Bench | Runs | CPU minutes | Basis |
|---|---|---|---|
| cal, extracted core | tt, slow, slow_cold, fast, and tt at 1.08 V, 85 C | 10.9, 8.0, 8.0, 13.0, 8.2 | measured, search done at 572 ns to 592 ns |
| stress | search and stop events at fast, side by side | 14.1 | measured |
| stab | four load phases at four corners | 37.7 | measured |
| startup | four corners | 18.6 | measured |
| offset | 30 mismatch samples at tt | 19.4 | measured |
| pa_core DRC, LVS and extraction, and make layout | one | 1 | measured, under a minute |
| core_stress, extracted core at fast, code 8 | one | 5.1 | measured |
| Planted faults of pa_core | clamp_sense (core bench), well_tie (GDS and LVS) | 5.5 | measured |
| Built, sum | | 149.6 | |
| model block runs | four corners, with the trim's range at codes 0, 32 and 63 | 16 | owed, estimate |
| agree | tt, extracted core | 5 | owed, estimate |
| trim residual | 30 mismatch samples at tt | 0 | run by hand outside CI (26 CPU minutes, 52 s a sample), since the model takes the trim's unit and range from its block runs |
| hill_rtl | logic bench and reset test | 0.2 | owed, the present logic bench runs in under a second |
| hill_flow | one | 5 | owed, estimate |
| Planted faults still owed | one in a circuit that moves a model figure, one in the logic | 10 | owed, estimate |
| Total | | 185.8 | |

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `lastune.spice` and the lumped output network |
| `rtl/` | The hill-climb search, its one-vector wrapper for d_cosim and its Icarus testbench |
| `benches/` | Plain ngspice decks run by `signoff` |
| `lastune/` | Measurement (FFT of load and supply currents), the cal post-processor, the stress check and the code sweep |
| `sweep/` | The code sweep's configuration and the design runs outside CI (signal path at a held code, sign-off decks by hand on a cell folder, the sweep deck at chosen codes of a cell variant, the trim bench over mismatch samples, the stack's on-resistance, the crossing corners, the mismatch runs, runs with ideal switches or drive) |
| `layout/` | The Magic scripts of the drawn core and its bank, the resistor implant fix for the GDS, the extraction's configuration and the layout picture's script |
| `signoff/` | The sign-off configurations (lastune, and pa_core for the drawn core), the locked limits and the list of open items |
| `doc/` | Design review table, design failures, sizing of the stack and network, the code sweep's tables and plots, the core's layout, the crossing corners and the mismatch runs |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
