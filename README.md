# Hesper-Trim

Hesper-Trim is one SiPM readout channel for a PET/MR detector-module chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C). The SiPM is read differentially by a complementary common-gate input stage: a PMOS common gate on the anode, an NMOS common gate on the cathode. Scaled mirrors split each branch into a timing copy and an energy copy, and the standing part of every copy is cancelled by a matched source from the same branch's bias. The timing copies meet in a pair of resistive loads returned to one reference, where a pulse pulls the two load nodes apart while common-mode pickup from the MR gradients moves them together. A leading-edge comparator with switchable hysteresis turns the load difference into `trig`. A 6-bit current trim DAC at the loads nulls the offset of the whole chain under a start-up binary search, and a 0.5 photoelectron current then sets the threshold. The energy copies are summed into a gated integrator that gives `vint`.

```
 anode ──► input_stage (PMOS CG) ──► splitter ─┬─ timing  ──► load p ─┐
                                               └─ energy ─┐           ├─► comparator ──► trig
 cathode ─► input_stage (NMOS CG) ──► splitter ─┬─ timing ─┼─► load n ─┘      ▲
                                                └─ energy ─┴─► integrator ──► vint
                         trim_dac + threshold current ──► loads p, n
 clk, rst_n ──► hesper_ctrl ──► trim[5:0], thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done
```

## Results

The whole channel works at every corner with its core (input stage, splitter and comparator) drawn and extracted, and on fast silicon at 70 C at both ends of the supply range: after the start-up trim a single photoelectron and a 200 pC pulse each give one `trig` edge and a `vint` step within the channel bench's window. The trimmed threshold spread, the product's main figure, stays below 0.1 photoelectron sigma over 30 mismatch samples at each of the four corners and on fast silicon at 70 C. The real-number model takes its parameters from block runs at each corner, gives an energy INL within 1 % of full scale and agrees with the transistors on threshold-crossing time within 50 ps. The logic passes its self-checking bench around the model and its reset test in Icarus, and goes through the kit's stock OpenROAD flow with no violation and positive slack at the slow and fast corners with a 5 % derate. Four planted faults (one in the OTA, one in the integrator that moves the model's energy INL, one in the drawn core and one in the logic) are each caught. All 20 mismatch samples of the start-up calibration (5 at each corner) land within 1 LSB of an exhaustive code sweep. Walk (165.5 to 185.1 ps against 150 ps), the front end's headroom rows and the single-photoelectron SNR on fast silicon at 70 C and 1.32 V (19.87 dB against 20 dB) miss. They stand on the pending list with their figures and attempts. At eight crossed corners within the specification's ranges (slow silicon at 0 C and 1.32 V, fast silicon at 70 C and 1.08 V, each process corner against the other end's passives, and the skewed sf and fs corners), each block's shortest bench and the threshold bench ran once outside CI on the extracted core of commit d06efdf, whose circuits are those of the CI run below. The channel works at all eight, and every binding row that those benches judge holds there but walk (168.1 to 199.0 ps) and headroom, which miss at the locked corners too (design notes, Crossed corners). The datasheet, `doc/datasheet.rst`, gives every row at every corner with its source, the main curves and the channel's characteristics. The figures below come from one CI run (`.ci/run` in a fresh clone with an empty HOME).

<!-- results begin: written by scripts/readme_results.py -->
From `make test` run by `.ci/run` in a fresh clone of commit 47216b6 on 2026-12-21 with an empty HOME, which passed in 27 min 00 s on 8 cores. In that run `signoff run signoff/core.toml` ended SIGNOFF PASS and `signoff run signoff/hesper_trim.toml` SIGNOFF OPEN, every miss on the pending list. The core is simulated from its extracted netlist and the bias, trim DAC, OTA and integrator from their schematics, although signoff labels every row of this configuration "on the schematic"; energy_inl and model_agreement come from the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after the start-up trim, a single photoelectron and a 511 keV pulse each give one timing edge and an integrator voltage | at least 2 | 2 | events | tt | 2 | 2 | met on the schematic |
| after the start-up trim, a single photoelectron and a 511 keV pulse each give one timing edge and an integrator voltage | at least 2 | 2 | events | tt | 2 | 2 | met on the schematic |
| supply power with a quiet input, from a transient, transistors | at most 10 | 7.723 | mW | tt | 7.723 | 7.723 | met on the schematic |
| single-photoelectron peak over rms noise at the comparator input, noise from .noise, extracted | at least 20 | 20.517 | dB | ff_cold | 20.517 | 21.607 | met on the schematic |
| snr_stretch | at least 26 | 20.517 | dB | ff_cold | 20.517 | 21.607 | missed on the schematic (stretch) |
| input impedance of the anode input at 1 MHz, transistors | at most 50 | 34.831 | ohm | ss_hot | 18.835 | 34.831 | met on the schematic |
| input impedance of the cathode input at 1 MHz, transistors | at most 50 | 38.518 | ohm | ss_hot | 16.336 | 38.518 | met on the schematic |
| timing-edge walk from 160 to 240 pC, extracted | at most 150 | 185.08 | ps | ss_hot | 165.46 | 185.08 | missed on the schematic |
| walk_stretch | at most 80 | 185.08 | ps | ss_hot | 165.46 | 185.08 | missed on the schematic (stretch) |
| threshold after trim, threshold current on, DC mismatch bench on transistors | at most 0.1 | 0.081668 | photoelectron | ss_hot, sigma of 30 samples | 0.057576 | 0.081668 | met on the schematic |
| threshold before trim, reported beside the trimmed spread | no limit | 1.7277 | photoelectron | tt, sigma of 30 samples | 1.6789 | 1.8195 | measured on the schematic (stretch) |
| start-up binary search against an exhaustive sweep of the trim code, whole channel on transistors | at most 1 | 1 | LSB | ss_hot sample 5 | 0 | 1 | met on the schematic |
| integrator OTA loop with its feedback capacitor and next-stage load | at least 60 | 84.755 | degree | ff_cold | 84.755 | 94.112 | met on the schematic |
| energy integral nonlinearity from 10 to 250 pC, model with parameters from block runs | at most 1 | 0.9048 | % of full scale | ss_hot | 0.4578 | 0.9048 | met on the schematic |
| model against transistors on threshold-crossing time across the charge sweep | at most 50 | 44.98 | ps | ff_cold | 11.24 | 44.98 | met on the schematic |
| self-checking bench of the logic around the model | at least 0, at most 0 | 0 | failures | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at least 0, at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the logic through the kit's stock OpenROAD flow | at least 0, at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner with a 5% derate | at least 0 | 0.2944 | ns | tt | 0.2944 | 0.2944 | met |
| worst setup or hold slack at the fast corner with a 5% derate | at least 0 | 0.1244 | ns | tt | 0.1244 | 0.1244 | met |
| least V_DS - V_dsat of the front end's mA sources and cascodes, input quiet at mid code | at least 50 | -123.9 | mV | ss_cold sample 15 | -123.9 | -98.449 | missed on the schematic |
| least V_DS - V_dsat of the same devices through a 250 pC pulse, timing copies aside, nominal devices | at least 50 | -119.61 | mV | ss_cold | -119.61 | -101.61 | missed on the schematic |
| least current in the common gates and mirror diodes through a 250 pC pulse, nominal devices | at least 1 | 93.458 | uA | ss_cold | 93.458 | 105.74 | met on the schematic |
| after the start-up trim, a single photoelectron and a 511 keV pulse each give one timing edge and an integrator voltage, ff at 70 C | at least 2 | 2 | events | ff_cold temp=70 vdd=1.08 | 2 | 2 | met on the schematic |
| single-photoelectron peak over rms noise at the comparator input, noise from .noise, extracted, ff at 70 C | at least 20 | 19.868 | dB | ff_cold temp=70 vdd=1.32 | 19.868 | 20.034 | missed on the schematic |
| threshold after trim, threshold current on, DC mismatch bench on transistors, ff at 70 C | at most 0.1 | 0.075269 | photoelectron | ff_cold temp=70 vdd=1.32, sigma of 30 samples | 0.072369 | 0.075269 | met on the schematic |
| quiet load difference 6 ms after a 100 us power-up ramp, against the intended operating point | at most 5 | 0.6115 | mV | ff_cold | 0.15144 | 0.6115 | met on the schematic |
| quiet supply power from the armed operating point at every corner, the sum over the blocks | at most 10 | 9.0814 | mW | ff_cold | 6.5038 | 9.0814 | met on the schematic |
| phase margin of the worse booster loop of the input stage, quiet, mid code | at least 45 | 85.441 | degree | ff_cold | 85.441 | 86.65 | met |
| phase margin of the integrator's dump servo, armed | at least 45 | 80.921 | degree | ff_cold | 80.921 | 84.832 | met |

Values by corner:

| Row | Unit | tt | ss_hot | ss_cold | ff_cold | ff_cold temp=70 vdd=1.08 | ff_cold temp=70 vdd=1.32 | From |
|---|---|---|---|---|---|---|---|---|
| function_typical | events | 2 |  |  |  |  |  | schematic |
| function | events | 2 | 2 | 2 | 2 |  |  | schematic |
| power | mW | 7.723 |  |  |  |  |  | schematic |
| snr | dB | 20.86 | 20.93 | 21.61 | 20.52 |  |  | schematic |
| snr_stretch | dB | 20.86 | 20.93 | 21.61 | 20.52 |  |  | schematic |
| zin_anode | ohm | 25.07 | 34.83 | 30.58 | 18.83 |  |  | schematic |
| zin_cathode | ohm | 24.99 | 38.52 | 28.36 | 16.34 |  |  | schematic |
| walk | ps | 178.7 | 185.1 | 183.3 | 165.5 |  |  | schematic |
| walk_stretch | ps | 178.7 | 185.1 | 183.3 | 165.5 |  |  | schematic |
| threshold_spread | photoelectron | 0.06464 (sigma of 30 samples) | 0.08167 (sigma of 30 samples) | 0.07143 (sigma of 30 samples) | 0.05758 (sigma of 30 samples) |  |  | schematic |
| threshold_spread_untrimmed | photoelectron | 1.728 (sigma of 30 samples) | 1.679 (sigma of 30 samples) | 1.819 (sigma of 30 samples) | 1.789 (sigma of 30 samples) |  |  | schematic |
| calibration | LSB | 0 to 0 (5 samples) | 0 to 1 (5 samples) | 0 to 1 (5 samples) | 0 to 0 (5 samples) |  |  | schematic |
| ota_phase_margin | degree | 88.73 | 90.07 | 94.11 | 84.75 |  |  | schematic |
| energy_inl | % of full scale | 0.5886 | 0.9048 | 0.654 | 0.4578 |  |  | schematic |
| model_agreement | ps | 31.59 | 14.1 | 11.24 | 44.98 |  |  | schematic |
| logic_bench | failures | 0 |  |  |  |  |  | configured |
| logic_reset | outputs | 0 |  |  |  |  |  | configured |
| flow_violations | violations | 0 |  |  |  |  |  | configured |
| slack_slow | ns | 0.2944 |  |  |  |  |  | configured |
| slack_fast | ns | 0.1244 |  |  |  |  |  | configured |
| headroom_quiet | mV | -115.4 to -107.8 (30 samples) | -122.4 to -115 (30 samples) | -123.9 to -117 (30 samples) | -106.4 to -98.45 (30 samples) |  |  | schematic |
| headroom_pulse | mV | -110.8 | -117.8 | -119.6 | -101.6 |  |  | schematic |
| branch_current | uA | 100.1 | 97.34 | 93.46 | 105.7 |  |  | schematic |
| function_ff_hot | events |  |  |  |  | 2 | 2 | schematic |
| snr_ff_hot | dB |  |  |  |  | 20.03 | 19.87 | schematic |
| threshold_spread_ff_hot | photoelectron |  |  |  |  | 0.07237 (sigma of 30 samples) | 0.07527 (sigma of 30 samples) | schematic |
| startup | mV | 0.4192 | 0.1848 | 0.1514 | 0.6115 |  |  | schematic |
| power_corners | mW | 7.713 | 6.504 | 6.532 | 9.081 |  |  | schematic |
| booster_loops | degree | 85.79 | 86.61 | 86.65 | 85.44 |  |  | configured |
| dump_servo | degree | 82.97 | 84.83 | 84.07 | 80.92 |  |  | configured |
<!-- results end -->


In `signoff/hesper_trim.toml` the core is simulated from its extracted netlist with wiring capacitance and its parallel fingers merged (`build/layout/core_merged.spice`), and the bias, trim DAC, OTA and integrator from their schematics. signoff labels every row of that configuration "on the schematic", because the configuration is of kind models.

## Ports

| Port | Direction | Description |
|---|---|---|
| `anode`, `cathode` | analog in | SiPM terminals through external 100 nF coupling capacitors |
| `iref` | analog in | 10 uA bias reference into the pin |
| `clk` | in | 100 MHz clock |
| `rst_n` | in | asynchronous reset; calibration starts at its release |
| `cfg_thr_en`, `cfg_hyst_en` | in | threshold and hysteresis enables after calibration |
| `trig` | out | timing edge |
| `vint` | analog out | integrator output, falling from V_ref by 1.33 to 1.69 mV/pC over the corners (200 pC in the channel bench of the CI run above, extracted core), held after the gate |
| `cal_done`, `trim[5:0]` | out | calibration finished and its code |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

Release `rst_n` at least 6 ms after vdd and iref are up, and at least 12 ms after the SiPM bias reaches its final value. The 100 nF couplings settle through the 10 kohm bias resistors with a 1 ms time constant, and a charging current still flowing at release is trimmed out as an offset that later decays. The trim holds only at the temperature and supply at which it ran, so pulse `rst_n` again once the module has reached its working temperature, and after any change of temperature, supply or SiPM bias.

## Operation

After reset release the logic holds the integrator in reset, drives `thr_en` and `hyst_en` low and waits 16 clocks. It then sets each trim bit from the MSB and decides it by a majority of 15 samples of `trig`, each taken 4 clocks after its own one-clock `cmp_rst` pulse, clearing the bit when the comparator fires. One pedestal gate of the normal length follows with the input quiet, and `vint` is held 8 clocks so the readout can subtract the pedestal. `cal_done` then rises and the enables follow their configuration inputs. While armed, the integrator is held in reset. A rising `trig` opens `int_gate` and releases `int_rst` at once, the gate stays open for 32 clocks, `vint` is held for 8 clocks, and `int_rst` is asserted again for 4 clocks before the channel re-arms.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `input_stage`, `splitter`, `bias`, `comparator`, `trim_dac`, `ota`, `integrator` |
| `spice/` | the channel `hesper_trim`, hand-written above the leaf cells |
| `layout/` | the Magic script that draws the core (input stage, splitter and comparator), its extraction and the finger merge |
| `rtl/` | `hesper_ctrl`, the calibration and event logic |
| `flow/` | the stock OpenROAD flow of `hesper_ctrl`: its configuration, constraints, timing script and the measurement of its reports |
| `model/` | the channel's real-number model, its charge-sweep bench, and the `model` bench that fits it to block runs at each corner |
| `benches/` | ngspice benches, the bench SiPM, and the bench wrappers that run the logic in d_cosim |
| `scripts/` | measurements that read bench output, the loop-gain bench and the datasheet's tables and plots, with their tests in `tests/` |
| `signoff/` | the sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| `tests/` | short tests, the logic's self-checking bench around the model and its reset test (`tests/logic/`), test inputs (`tests/cases/`) and the planted faults |
| `doc/` | the datasheet with its plots, the design review table and the design notes |

## Tools

You need the tools of this machine's image: ngspice 45 with d_cosim and Icarus Verilog's `ivlng`, xschem, Magic, KLayout, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with matplotlib (Debian's `python3-matplotlib`, which `.ci/run` installs), GNU make, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and `signoff`. `signoff` is the project's sign-off command. It runs every bench at the four corners, draws the mismatch samples with fixed seeds and holds each figure to the specification's limit. For the drawn core it also runs DRC and LVS and simulates the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which `make test` prints.

## Use

`make sim` builds the netlists and the logic and runs the whole channel at typical, printing its figures. `make test` builds everything, runs the short tests of the project's own measurements and logic, draws and extracts the core, and runs `signoff run` on `signoff/core.toml` and `signoff/hesper_trim.toml`, each of which must end in `SIGNOFF PASS` or `SIGNOFF OPEN`. `.ci/run` installs what it uses and calls `make test`. `make logic` runs the logic's self-checking bench around the model and its reset test in Icarus and prints `failures` and `reset_unknowns` (the `logic` bench of `signoff/hesper_trim.toml` runs the same script). `make flow` takes the logic through the kit's stock OpenROAD flow in `build/flow` and prints its violations and worst slack at the slow and fast corners. `make robustness` runs the calibration with the cathode coupling still charging at reset release, once just after the SiPM bias came up and once 6 ms after it.
