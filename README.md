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

The whole channel works at every corner with its core (input stage, splitter and comparator) drawn and extracted, and on fast silicon at 70 C at both ends of the supply range: after the start-up trim a single photoelectron and a 200 pC pulse each give one `trig` edge and a `vint` step within the channel bench's window. The trimmed threshold spread, the product's main figure, stays below 0.1 photoelectron sigma over 30 mismatch samples at each of the four corners and on fast silicon at 70 C. The real-number model takes its parameters from block runs at each corner, gives an energy INL within 1 % of full scale and agrees with the transistors on threshold-crossing time within 50 ps. The logic passes its self-checking bench around the model and its reset test in Icarus, and goes through the kit's stock OpenROAD flow with no violation and positive slack at the slow and fast corners with a 5 % derate. Four planted faults (one in the OTA, one in the integrator that moves the model's energy INL, one in the drawn core and one in the logic) are each caught. All 20 mismatch samples of the start-up calibration (5 at each corner) land within 1 LSB of an exhaustive code sweep. Walk (165.5 to 185.1 ps against 150 ps), the front end's headroom rows and the single-photoelectron SNR on fast silicon at 70 C and 1.32 V (19.87 dB against 20 dB) miss. They stand on the pending list with their figures and attempts. The datasheet, `doc/datasheet.rst`, gives every row at every corner with its source, the main curves and the channel's characteristics. The figures below come from one CI run (`.ci/run` in a fresh clone with an empty HOME).

<!-- results begin: written by scripts/readme_results.py -->
From `make test` run by `.ci/run` in a fresh clone of commit fcb1b53 on 2026-12-21 with an empty HOME, which passed in 28 min 22 s on 8 cores (the same circuits and benches had passed in 25 min 14 s at ddb8765 earlier that day). In that run `signoff run signoff/core.toml` ended SIGNOFF PASS and `signoff run signoff/hesper_trim.toml` SIGNOFF OPEN, every miss on the pending list. The core is simulated from its extracted netlist and the bias, trim DAC, OTA and integrator from their schematics, although signoff labels every row of this configuration "on the schematic"; energy_inl and model_agreement come from the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after the start-up trim, a single photoelectron and a 511 keV pulse each give one timing edge and an integrator voltage | at least 2 | 2 | events | tt | 2 | 2 | met on the schematic |
| after the start-up trim, a single photoelectron and a 511 keV pulse each give one timing edge and an integrator voltage | at least 2 | 2 | events | tt | 2 | 2 | met on the schematic |
| supply power with a quiet input, from a transient, transistors | at most 10 | 7.7206 | mW | tt | 7.7206 | 7.7206 | met on the schematic |
| single-photoelectron peak over rms noise at the comparator input, noise from .noise, extracted | at least 20 | 20.462 | dB | ff_cold | 20.462 | 21.386 | met on the schematic |
| snr_stretch | at least 26 | 20.462 | dB | ff_cold | 20.462 | 21.386 | missed on the schematic (stretch) |
| input impedance of the anode input at 1 MHz, transistors | at most 50 | 32.374 | ohm | ss_hot | 17.304 | 32.374 | met on the schematic |
| input impedance of the cathode input at 1 MHz, transistors | at most 50 | 38.607 | ohm | ss_hot | 16.288 | 38.607 | met on the schematic |
| timing-edge walk from 160 to 240 pC, extracted | at most 150 | 195.45 | ps | ss_hot | 159.57 | 195.45 | missed on the schematic |
| walk_stretch | at most 80 | 195.45 | ps | ss_hot | 159.57 | 195.45 | missed on the schematic (stretch) |
| threshold after trim, threshold current on, DC mismatch bench on transistors | at most 0.1 | 0.072754 | photoelectron | ff_cold, sigma of 30 samples | 0.064455 | 0.072754 | met on the schematic |
| threshold before trim, reported beside the trimmed spread | no limit | 1.4259 | photoelectron | tt, sigma of 30 samples | 1.4259 | 1.5628 | measured on the schematic (stretch) |
| start-up binary search against an exhaustive sweep of the trim code, whole channel on transistors | at most 1 | 1 | LSB | ff_cold sample 2 | 0 | 1 | met on the schematic |
| integrator OTA loop with its feedback capacitor and next-stage load | at least 60 | 84.755 | degree | ff_cold | 84.755 | 94.112 | met on the schematic |
| energy integral nonlinearity from 10 to 250 pC, model with parameters from block runs | at most 1 | 0.9398 | % of full scale | ss_hot | 0.4988 | 0.9398 | met on the schematic |
| model against transistors on threshold-crossing time across the charge sweep | at most 50 | 39.81 | ps | ff_cold | 7.91 | 39.81 | met on the schematic |
| self-checking bench of the logic around the model | at least 0, at most 0 | 0 | failures | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at least 0, at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the logic through the kit's stock OpenROAD flow | at least 0, at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner with a 5% derate | at least 0 | 0.2944 | ns | tt | 0.2944 | 0.2944 | met |
| worst setup or hold slack at the fast corner with a 5% derate | at least 0 | 0.1244 | ns | tt | 0.1244 | 0.1244 | met |
| least V_DS - V_dsat of the front end's mA sources and cascodes, input quiet at mid code | at least 50 | -127.23 | mV | ss_cold sample 26 | -127.23 | -3.4716 | missed on the schematic |
| least V_DS - V_dsat of the same devices through a 250 pC pulse, timing copies aside, nominal devices | at least 50 | -133.56 | mV | ss_cold | -133.56 | -20.536 | missed on the schematic |
| least current in the common gates and mirror diodes through a 250 pC pulse, nominal devices | at least 1 | 96.719 | uA | ss_hot | 96.719 | 104.88 | met on the schematic |
| quiet load difference 6 ms after a 100 us power-up ramp, against the intended operating point | at most 5 | 0.6179 | mV | ff_cold | 0.1518 | 0.6179 | met on the schematic |
| quiet supply power from the armed operating point at every corner, the sum over the blocks | at most 10 | 9.0799 | mW | ff_cold | 6.4879 | 9.0799 | met on the schematic |
| phase margin of the worse booster loop of the input stage, quiet, mid code | at least 45 | 84.656 | degree | ff_cold | 84.656 | 86.693 | met |
| phase margin of the integrator's dump servo, armed | at least 45 | 80.977 | degree | ff_cold | 80.977 | 84.89 | met |

Values by corner:

| Row | Unit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| function_typical | events | 2 |  |  |  | schematic |
| function | events | 2 | 2 | 2 | 2 | schematic |
| power | mW | 7.721 |  |  |  | schematic |
| snr | dB | 20.78 | 20.8 | 21.39 | 20.46 | schematic |
| snr_stretch | dB | 20.78 | 20.8 | 21.39 | 20.46 | schematic |
| zin_anode | ohm | 23.29 | 32.37 | 29.04 | 17.3 | schematic |
| zin_cathode | ohm | 25.02 | 38.61 | 28.57 | 16.29 | schematic |
| walk | ps | 169.1 | 195.4 | 170.3 | 159.6 | schematic |
| walk_stretch | ps | 169.1 | 195.4 | 170.3 | 159.6 | schematic |
| threshold_spread | photoelectron | 0.06748 (sigma of 30 samples) | 0.06446 (sigma of 30 samples) | 0.07253 (sigma of 30 samples) | 0.07275 (sigma of 30 samples) | schematic |
| threshold_spread_untrimmed | photoelectron | 1.426 (sigma of 30 samples) | 1.563 (sigma of 30 samples) | 1.511 (sigma of 30 samples) | 1.486 (sigma of 30 samples) | schematic |
| calibration | LSB | 0 to 0 (5 samples) | 0 to 0 (5 samples) | 0 to 0 (5 samples) | 0 to 1 (5 samples) | schematic |
| ota_phase_margin | degree | 88.73 | 90.07 | 94.11 | 84.75 | schematic |
| energy_inl | % of full scale | 0.634 | 0.9398 | 0.682 | 0.4988 | schematic |
| model_agreement | ps | 29.83 | 13.92 | 7.91 | 39.81 | schematic |
| logic_bench | failures | 0 |  |  |  | configured |
| logic_reset | outputs | 0 |  |  |  | configured |
| flow_violations | violations | 0 |  |  |  | configured |
| slack_slow | ns | 0.2944 |  |  |  | configured |
| slack_fast | ns | 0.1244 |  |  |  | configured |
| headroom_quiet | mV | -52.74 to -3.472 (30 samples) | -107.8 to -97.94 (30 samples) | -127.2 to -118.4 (30 samples) | -22.54 to -12.55 (30 samples) | schematic |
| headroom_pulse | mV | -20.54 | -115.2 | -133.6 | -27.15 | schematic |
| branch_current | uA | 100.2 | 96.72 | 99.39 | 104.9 | schematic |
| startup | mV | 0.4256 | 0.1943 | 0.1518 | 0.6179 | schematic |
| power_corners | mW | 7.709 | 6.488 | 6.553 | 9.08 | schematic |
| booster_loops | degree | 85.39 | 86.69 | 86.57 | 84.66 | configured |
| dump_servo | degree | 83.02 | 84.89 | 84.13 | 80.98 | configured |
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
| `vint` | analog out | integrator output, falling 1.67 mV/pC from V_ref, held after the gate |
| `cal_done`, `trim[5:0]` | out | calibration finished and its code |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

Release `rst_n` at least 6 ms after vdd and iref are up, and at least 12 ms after the SiPM bias reaches its final value. The 100 nF couplings settle through the 10 kohm bias resistors with a 1 ms time constant, and a charging current still flowing at release is trimmed out as an offset that later decays. Pulse `rst_n` again after any change of the SiPM bias to run the calibration anew.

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
