# lastune

lastune is a 2.44 GHz current-mode class-D power amplifier IP on IHP SG13G2 for the Bluetooth-band radio of a wearable patch monitor. Each sg13_lv switch sits under an sg13_hv cascode whose gate is biased from its own drain peak and from a start-up doubler on the switch drive, and a 4-bit cap_cmim bank retunes the tank at every start-up through a hill-climb search on the output detector.

```
 rf_in (50 ohm)
   |
 [pa_driver] --gate_p/gate_n--> [pa_core: lv switch + hv cascode x2, start-up pump, 4-bit bank]
   | rf_on                              | drain_p / drain_n
   |                  [chokes] [tank L] [lattice balun] ---- rf_out --- 50 ohm
   |                                                     |
   |                                          [pa_detector] det
   |                                                     |
   |                                     [pa_track_hold] best / now
   |                                                     |
   |                                 [pa_comparator, 4-bit trim] better
   |                                                     |
   +------------> [pa_logic_io] <---> [hill_climb, SystemVerilog in d_cosim] -- code, trim, track, strobe
```

The following table gives the specification's rows as measured by `signoff run signoff/lastune.toml` on the schematic (no layout is drawn yet, and no figure comes from the model or an extracted netlist). Every figure is from the bench named in its row, run at the corner of its column with the kit's models. Rows marked open are on `signoff/pending` with their reasons.

| Row | Limit | Bench | tt | slow | slow_cold | fast | State |
|---|---|---|---|---|---|---|---|
| function_tt | >= +9 dBm | cal | +9.48 dBm | | | | met |
| function | >= +9 dBm | cal | +9.48 dBm | +3.65 dBm | +4.86 dBm | +11.72 dBm | open |
| pout_slow | >= +9 dBm, extracted core | cal | | +3.65 dBm (schematic) | | | open, no layout |
| pae_slow | >= 25 %, extracted core | cal | | 8.9 % (schematic) | | | open, no layout |
| supply_power_tt | <= 55 mW | cal | 50.3 mW | | | | met |
| search_steps | <= 6 | cal | 9 | | | | open |
| h2 (stretch) | <= -35 dBc | cal | -19.6 dBc | -23.9 dBc | -21.1 dBc | -18.3 dBc | unmet, gates nothing |
| pae_tt (stretch) | >= 40 % | cal | 17.5 % | | | | unmet, gates nothing |
| stability | <= 0.1, four load phases | stab | 3.0e-5 | 1.0e-2 | 2.6e-5 | 1.7e-6 | met |
| startup | <= 200 ns | startup | 180 ns | 265 ns | 270 ns | 130 ns | open |
| stress | <= 1.0 | stress | | | | 1.11 | open |
| comparator_offset | sigma <= 5 mV, 30 samples | offset | 2.69 mV | | | | met |
| cal_code_error, cal_pout_loss | <= 1 LSB, <= 0.5 dB | model | | | | | open, model not built |
| model_agreement | <= 0.5 dB | agree | | | | | open, model not built |
| logic_bench, logic_reset | 0 | hill_rtl | | | | | open, bench not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns | hill_flow | | | | | open, flow not built |

At tt the amplifier draws 50.3 mW in all (driver and calibration path included), takes -12.0 dBm at rf_in and settles on code 8. The search in d_cosim finishes 932 ns after power-up at tt.

## Blocks

The amplifier is built from the following blocks, one hand-written SPICE subcircuit a file in `cells/`.

| Block | Subcircuit | Content |
|---|---|---|
| Driver | pa_driver | Tapered sg13_lv inverter chains from one 50 ohm input, a pass gate in the complement path, a final stage on a switched rail, RF sense (rf_on) and a slow common turn-off |
| Core | pa_core | sg13_lv switch pair under sg13_hv cascodes in isolated p-wells, gate bias from the drain peak through a p+/n-well diode and from a start-up doubler on the switch gate drive, 4-bit differential cap_cmim bank with sg13_hv series switches |
| Output network | pa_choke, pa_tank, pa_balun | 6 nH chokes, 6.5 nH tank inductor, 200 ohm to 50 ohm lattice balun, inductors of Q 15 scaled by lspread |
| Detector | pa_detector | cap_cmim divider from rf_out into an sg13_hv source follower, hold and two RC sections |
| Track-and-hold pair | pa_track_hold | Two transmission-gate cells with half-size dummies and 0.2 pF holds |
| Comparator | pa_comparator | nmos-input StrongARM latch, NOR SR latch, 4-bit offset trim |
| Logic interface | pa_logic_io | sg13_lv buffers between the d_cosim bridges and the analog pins |
| Search logic | hill_climb (rtl/) | Offset trim by 4-strobe successive approximation, then the hill climb from code 8 |

The search starts 250 ns after both en and rf_on are high, trims the comparator offset with both holds on the same detector voltage, and climbs from code 8. It keeps its direction while the detector grows, jumps to the other side of the best code after the first worse step, holds the code within 0 and 15, and stops after 12 samples at most.

## Set-up and use

The project needs the machine's ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run that ends in SIGNOFF PASS is signed off, and a run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the search logic for d_cosim and runs the whole amplifier at typical (bench cal) |
| `make test` | Builds the logic and runs the measurement tests |
| `make signoff` | Runs `signoff run signoff/lastune.toml` |
| `make sweep` | Runs the 16-code sweep at typical and writes `doc/code_sweep.csv` and `doc/code_sweep.png` |

`bash .ci/run` installs the Python packages, builds from source, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. The cal runs take 30 to 45 minutes a corner and the stress run about an hour, so a whole run takes about 90 minutes on 8 cores.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `lastune.spice` and the lumped output network |
| `rtl/` | The hill-climb search and its one-vector wrapper for d_cosim |
| `benches/` | Plain ngspice decks run by `signoff` |
| `lastune/` | Measurement (FFT of load and supply currents), the cal post-processor, the stress check and the code sweep |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review table, design failures, code sweep |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
