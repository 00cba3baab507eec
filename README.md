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

<!-- results begin: written by scripts/readme_results.py -->
Not run yet.
<!-- results end -->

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
| `rtl/` | `hesper_ctrl`, the calibration and event logic |
| `benches/` | ngspice benches, the bench SiPM, and the bench wrappers that run the logic in d_cosim |
| `scripts/` | measurements that read bench output, with their tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

## Tools

You need the tools of this machine's image: ngspice 45 with d_cosim and Icarus Verilog's `ivlng`, xschem, Icarus Verilog, Python 3, GNU make, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and `signoff`. `signoff` is the project's sign-off command. It runs every bench at the four corners, draws the mismatch samples with fixed seeds and holds each figure to the specification's limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which `make test` prints.

## Use

`make sim` builds the netlists and the logic and runs the whole channel at typical, printing its figures. `make test` builds everything, runs the short tests of the project's own measurements and logic, and runs `signoff run signoff/hesper_trim.toml`, which must end in `SIGNOFF PASS` or `SIGNOFF OPEN`. `.ci/run` installs what it uses and calls `make test`. `make robustness` runs the calibration with the cathode coupling still charging at reset release, once just after the SiPM bias came up and once 6 ms after it.
