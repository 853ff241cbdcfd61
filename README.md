# lastune

lastune is a 2.44 GHz current-mode class-D power amplifier IP on IHP SG13G2 for the Bluetooth-band radio of a wearable patch monitor. Each sg13_lv switch sits under an sg13_hv cascode whose gate is biased from the core's own drains: a cross-coupled doubler lifts their swing above vdd, and a shunt clamp holds the gate where the switch node stays inside its rating at fast. A start-up pump on the switch drive only starts the gate and then lets go. A transformer balun carries the drains to the 50 ohm port, and a 4-bit cap_cmim bank across the drains is retuned at every start-up by a hill-climb search on the output detector.

```
 rf_in (50 ohm)
   |
 [pa_driver] --gate_p/gate_n--> [pa_core: lv switch + hv cascode x2, gate pump and clamp, 4-bit bank]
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

The following table gives the specification's rows as measured by `signoff run signoff/lastune.toml` on the schematic (no layout is drawn yet, and no figure comes from the model or an extracted netlist). Every figure is from the bench named in its row, run at the corner of its column with the kit's models. Rows marked open are on `signoff/pending` with their reasons.

| Row | Limit | Bench | tt | slow | slow_cold | fast | State |
|---|---|---|---|---|---|---|---|
| function_tt | >= +9 dBm | cal | +11.46 dBm | | | | met |
| function | >= +9 dBm | cal | +11.46 dBm | +9.23 dBm | +10.48 dBm | +12.77 dBm | met |
| pout_slow | >= +9 dBm, extracted core | cal | | +9.23 dBm (schematic) | | | met on the schematic, no layout |
| pae_slow | >= 25 %, extracted core | cal | | 23.8 % (schematic) | | | open, no layout |
| supply_power_tt | <= 55 mW | cal | 49.7 mW | | | | met |
| search_steps | <= 6 | cal | 5 | | | | met |
| h2 (stretch) | <= -35 dBc | cal | -34.4 dBc | -38.3 dBc | -35.9 dBc | -32.0 dBc | unmet, gates nothing |
| pae_tt (stretch) | >= 40 % | cal | 28.1 % | | | | unmet, gates nothing |
| stability | <= 0.1, worst of four load phases | stab | 1.2e-6 | 5.6e-7 | 7.3e-7 | 9.4e-7 | met |
| startup | <= 200 ns | startup | 65 ns | 160 ns | 165 ns | 50 ns | met |
| stress | <= 1.0 | stress | | | | 0.953 | met |
| comparator_offset | sigma <= 5 mV, 30 samples | offset | 3.29 mV | | | | met |
| cal_code_error, cal_pout_loss | <= 1 LSB, <= 0.5 dB | model | | | | | open, model not built |
| model_agreement | <= 0.5 dB | agree | | | | | open, model not built |
| logic_bench, logic_reset | 0 | hill_rtl | | | | | open, bench not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | hill_flow | | | | | open, flow not built |

At tt the amplifier draws 49.7 mW in all (40.9 mW amplifier, 8.5 mW driver, 0.2 mW calibration path), takes -11.7 dBm at rf_in and settles on code 0 after 5 steps. Of the amplifier's supply, 20.9 mW is lost in the switches and core, 2.4 mW in the chokes and 3.6 mW in the network. The search settles on code 0 after 5 steps at every corner, with 35.1 mW in all at slow. Each cascode gate is fed from the drains' doubler alone once started: cal prints 41.4 uA into the gate from that path at tt, 17.1 uA at slow, 19.1 uA at slow_cold and 69.3 uA at fast, and 0.02 uA or less from the start-up pump, with the gate at 1.61 V, 1.66 V, 1.87 V and 1.50 V. The output at slow meets its row by 0.23 dB on the schematic, and the PAE there is 1.25 points short of its row before extraction (doc/sizing.rst, section 7). The transformer's coupling factor (0.75) and inter-winding capacitance (40 fF at each hot end) are assumed values, not kit data. The figures are from the clean-clone CI run's `signoff run signoff/lastune.toml` (Run time, below), and agree within 0.001 dB and 0.01 points with those of `signoff sim` of each bench in the working tree where both were run.

The code sweep in doc/ (`make sweep`, schematic, doc/sizing.rst section 5) holds each code for 300 ns at every corner. Pout, PAE and det all fall monotonically from code 0 to code 15 at every corner, so the detector's maximum is the PAE optimum, code 0, everywhere. No code switches at zero voltage: the drain sits at 1.30 V to 1.90 V at switch turn-on. Removing the fixed drain capacitor would move the PAE optimum toward code 3 but lower it by up to 0.33 points, because the bank's on bits are lossier than a fixed MIM capacitor, so the fixed part stays.

## Blocks

The amplifier is built from the following blocks, one hand-written SPICE subcircuit a file in `cells/`.

| Block | Subcircuit | Content |
|---|---|---|
| Driver | pa_driver | Tapered sg13_lv inverter chains from one 50 ohm input, a pass gate in the complement path, a gated second stage, a final stage (100 um pmos, nmos at half of it) on a switched rail that holds each gate above vdd/2 for 51 % to 54 % of the period, RF sense (rf_on) and a common turn-off through matched resistors in about 10 ns |
| Core | pa_core | 384 um sg13_lv switches under 768 um sg13_hv cascodes in isolated p-wells whose deep n-well hangs on 20 kohm, cascode gates fed through 20 kohm from a cross-coupled hv doubler on the drains (lift) and held by a shunt clamp (two lv pmos sensing into a 200 um hv shunt), a start-up pump on the switch drive behind an lv pmos switch that opens once lift is up, 0.1 pF fixed drain capacitance, 4-bit differential cap_cmim bank with sg13_hv series and shunt switches |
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

The project needs the machine's ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run that ends in SIGNOFF PASS is signed off, and a run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the search logic for d_cosim and runs the whole amplifier at typical (bench cal) |
| `make test` | Builds the logic and runs the measurement tests and the logic's Icarus bench |
| `make signoff` | Runs `signoff run signoff/lastune.toml` |
| `make sweep` | Runs the 16-code sweep at every corner and writes `doc/code_sweep_CORNER.csv` and `.png` |

`bash .ci/run` installs Icarus Verilog where it is missing, builds from source, runs `make test` (which installs the Python packages), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Benches without a row (driver, tank, stack, bank, detector, calpath, trim) are not run by `signoff run`; their figures in doc/ come from `python3 sweep/design_runs/bench_by_hand.py BENCH CORNER`.

### Run time

CI may run on a 2-core machine and must finish there within 120 minutes, so the sign-off's CPU time is held under 200 minutes and its wall time on 8 cores under 45 minutes. A clean-clone `bash .ci/run` of this tree (8 cores, empty HOME, CI=true, nothing else running) took 17.9 minutes and 100 CPU minutes (user 5967 s, system 28 s), with `make test` passing 75 tests and both configurations ending SIGNOFF OPEN on their pending items. The following table gives the CPU time of every bench, built or owed. Built lines are the times of the run folders in that CI run, each run on one thread, which sum to a little more than its CPU time. Owed lines are estimates.

| Bench | Runs | CPU minutes | Basis |
|---|---|---|---|
| cal | tt, slow, slow_cold, fast | 8.1, 6.1, 6.1, 11.1 | measured, search done at 592 ns |
| stress | search and stop events at fast, side by side | 15.4 (11.2 and 4.2) | measured |
| stab | four load phases at four corners | 26.3 | measured |
| startup | four corners | 14.2 | measured |
| offset | 30 mismatch samples at tt | 16.7 | measured |
| Built, sum | | 104.1 | |
| pa_core DRC, LVS and extraction | one | 5 | owed, estimate |
| Extracted core in cal, stab, startup and stress | as above | 26 | owed, 30 % on the schematic's time |
| core_stress, extracted core at fast, code 8 | one | 4 | owed, like the stop-event run |
| model block runs | four corners, with the trim's range at codes 0, 32 and 63 | 16 | owed, estimate |
| agree | tt | 5 | owed, estimate |
| trim residual | 30 mismatch samples at tt | 0 | run by hand outside CI (26 CPU minutes, 52 s a sample), since the model takes the trim's unit and range from its block runs |
| hill_rtl | logic bench and reset test | 0.2 | owed, the present logic bench runs in under a second |
| hill_flow | one | 5 | owed, estimate |
| Planted faults | two in circuits, one in the layout, one in the logic, on short benches | 20 | owed, estimate |
| Total | | 185.3 | |

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `lastune.spice` and the lumped output network |
| `rtl/` | The hill-climb search, its one-vector wrapper for d_cosim and its Icarus testbench |
| `benches/` | Plain ngspice decks run by `signoff` |
| `lastune/` | Measurement (FFT of load and supply currents), the cal post-processor, the stress check and the code sweep |
| `sweep/` | The code sweep's configuration and the design runs outside CI (signal path at a held code, sign-off decks by hand on a cell folder, the sweep deck at chosen codes of a cell variant, the trim bench over mismatch samples, the stack's on-resistance, runs with ideal switches or drive) |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review table, design failures, sizing of the stack and network, the code sweep's tables and plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
