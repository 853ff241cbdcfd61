# lastune

lastune is a 2.44 GHz current-mode class-D power amplifier IP on IHP SG13G2 for the Bluetooth-band radio of a wearable patch monitor. Each sg13_lv switch sits under an sg13_hv cascode whose gate is fed from its own rectified drain peak and from a start-up pump on the switch drive, and held below the switch node's rating by a diode clamp. A transformer balun carries the drains to the 50 ohm port, and a 4-bit cap_cmim bank across the drains is retuned at every start-up by a hill-climb search on the output detector.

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
| function_tt | >= +9 dBm | cal | +10.52 dBm | | | | met |
| function | >= +9 dBm | cal | +10.52 dBm | +8.02 dBm | +9.52 dBm | +12.04 dBm | open, unmet at slow after three attempts |
| pout_slow | >= +9 dBm, extracted core | cal | | +8.02 dBm (schematic) | | | open, no layout |
| pae_slow | >= 25 %, extracted core | cal | | 18.9 % (schematic) | | | open, no layout |
| supply_power_tt | <= 55 mW | cal | 48.3 mW | | | | met |
| search_steps | <= 6 | cal | 9 | | | | open after three attempts |
| h2 (stretch) | <= -35 dBc | cal | -30.5 dBc | -34.0 dBc | -26.8 dBc | -27.6 dBc | unmet, gates nothing |
| pae_tt (stretch) | >= 40 % | cal | 23.2 % | | | | unmet, gates nothing |
| stability | <= 0.1, worst of four load phases | stab | 1.0e-8 | 8.8e-8 | 5.4e-8 | 6.0e-9 | met |
| startup | <= 200 ns | startup | 80 ns | 140 ns | 155 ns | 55 ns | met |
| stress | <= 1.0 | stress | | | | 0.9946 | met |
| comparator_offset | sigma <= 5 mV, 30 samples | offset | 2.96 mV | | | | met |
| cal_code_error, cal_pout_loss | <= 1 LSB, <= 0.5 dB | model | | | | | open, model not built |
| model_agreement | <= 0.5 dB | agree | | | | | open, model not built |
| logic_bench, logic_reset | 0 | hill_rtl | | | | | open, bench not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | hill_flow | | | | | open, flow not built |

At tt the amplifier draws 48.3 mW in all (40.5 mW amplifier, 7.5 mW driver, 0.2 mW calibration path), takes -12.1 dBm at rf_in and settles on code 0 after 9 steps. Of the amplifier's supply, 22.3 mW is lost in the switches and core, 4.4 mW in the chokes and 2.6 mW in the network. At slow it settles on code 4 after 11 steps, at slow_cold on code 2 and at fast on code 2. The transformer's coupling factor (0.75) and inter-winding capacitance (40 fF at each hot end) are assumed values, not kit data. The figures are from `signoff run signoff/lastune.toml` on the working tree that was committed, and CI's run on a clean clone repeats the same decks.

The code sweep (`make sweep`, schematic, doc/sizing.rst section 5, plots in doc/) finds the PAE optimum at code 7 at tt, 10 at slow, 5 at slow_cold and 7 at fast, while det peaks at code 0, 8, 0 and 1. No code switches at zero voltage: the drain sits between 1.1 V and 1.9 V when its switch turns on. The sweep was made before the benches' drive and tolerances changed (doc/sizing.rst, section 4) and the rails were damped, and has not been run again.

## Blocks

The amplifier is built from the following blocks, one hand-written SPICE subcircuit a file in `cells/`.

| Block | Subcircuit | Content |
|---|---|---|
| Driver | pa_driver | Tapered sg13_lv inverter chains from one 50 ohm input, a pass gate in the complement path, a gated second stage, a final stage (84 um pmos) on a switched rail with make-before-break overlap, RF sense (rf_on) and a common turn-off through matched resistors in about 10 ns |
| Core | pa_core | 320 um sg13_lv switches under 640 um sg13_hv cascodes in isolated p-wells, cascode gate fed from the drain peak through a p+/n-well diode and from a pump on the switch gate drive, held by a three-diode lv clamp, 0.1 pF fixed drain capacitance, 4-bit differential cap_cmim bank with sg13_hv series and shunt switches |
| Output network | pa_choke, pa_balun | 6 nH chokes, transformer balun (6.5 nH primary across the drains, turns ratio 1.3, coupling 0.75, 40 fF inter-winding at each hot end, 1.5 pF series capacitor to the port), every winding of Q 15 and scaled by lspread |
| Detector | pa_detector | 0.6 pF cap_cmim from rf_out into a 120 um sg13_hv source follower biased by a replica, 2 pF hold and two RC sections |
| Track-and-hold pair | pa_track_hold | Two transmission-gate cells with half-size dummies and 0.2 pF holds |
| Comparator | pa_comparator | nmos-input StrongARM latch, NOR SR latch, 6-bit offset trim whose units each have a twin on the other input |
| Logic interface | pa_logic_io | sg13_lv buffers between the d_cosim bridges and the analog pins |
| Search logic | hill_climb (rtl/) | Offset trim by successive approximation with a vote of up to three strobes a bit on holds taken once after the settling wait, then the hill climb from code 8 with the same vote on every comparison |
| Top level | lastune | The analog blocks above, MIM decoupling on each of the three rails with a damping branch (a MIM decap behind an rsil resistor near the rail's impedance) against the package's 1 nH, and estimated wire loads |

Both holds track the detector from the moment en and rf_on are both high and are held once, 100 ns later. The trim then strobes its six bits back to back on those equal holds, and the climb starts from code 8 about 250 ns after en and rf_on. It keeps its direction while the detector grows, jumps to the other side of the best code after the first worse step, holds the code within 0 and 15, and stops after 12 samples at most.

## Set-up and use

The project needs the machine's ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run that ends in SIGNOFF PASS is signed off, and a run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the search logic for d_cosim and runs the whole amplifier at typical (bench cal) |
| `make test` | Builds the logic and runs the measurement tests |
| `make signoff` | Runs `signoff run signoff/lastune.toml` |
| `make sweep` | Runs the 16-code sweep at every corner and writes `doc/code_sweep_CORNER.csv` and `.png` |

`bash .ci/run` installs Icarus Verilog where it is missing, builds from source, runs `make test` (which installs the Python packages), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. The cal runs reach the end of the search at 782 ns to 942 ns of simulated time. A whole `signoff run signoff/lastune.toml` in the working tree, with nothing else on the machine, took 46 minutes and 225 CPU minutes on 8 cores, which is over the 45 minutes and 200 CPU minutes that CI allows for (signoff/pending, cal_time).

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `lastune.spice` and the lumped output network |
| `rtl/` | The hill-climb search and its one-vector wrapper for d_cosim |
| `benches/` | Plain ngspice decks run by `signoff` |
| `lastune/` | Measurement (FFT of load and supply currents), the cal post-processor, the stress check and the code sweep |
| `sweep/` | The code sweep's configuration and the design runs with ideal switches or drive (outside CI) |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review table, design failures, sizing of the stack and network, the code sweep's tables and plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
