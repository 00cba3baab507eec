Hesper-Trim datasheet
=====================

Hesper-Trim is one readout channel for a silicon photomultiplier (SiPM) in a PET/MR detector module, on IHP SG13G2 with sg13_lv devices. You connect the SiPM's anode and cathode through coupling capacitors, and the channel gives you a timing edge (``trig``) at a leading-edge threshold that the trim sets about half an LSB above its 0.5 photoelectron threshold current, 0.57 to 0.65 photoelectron on average at the four corners and 0.66 to 0.68 on fast silicon at 70 C (threshold bench of the run under Performance, extracted core), and an integrator voltage (``vint``) that measures the charge of the event. At start-up the channel trims its own threshold offset with a 6-bit current DAC, so that the threshold spread between channels stays below 0.1 photoelectron sigma.

The SiPM is read differentially. The anode drives a PMOS common-gate branch and the cathode an NMOS common-gate branch, each held at a low input impedance by a booster loop. Scaled mirrors split each branch into a timing copy and an energy copy, and a matched source from the same branch's bias cancels the standing part of every copy. The timing copies meet in a pair of resistive loads returned to one reference, so a pulse pulls the loads apart while common-mode pickup moves them together. A differential preamplifier and a positive-feedback stage with switchable hysteresis turn the load difference into ``trig``. The energy copies are summed into a gated integrator built on a folded-cascode OTA.

Block diagram
-------------

::

    anode ──► input_stage (PMOS CG) ──► splitter ─┬─ timing  ──► load p ─┐
                                                  └─ energy ─┐           ├─► comparator ──► trig
    cathode ─► input_stage (NMOS CG) ──► splitter ─┬─ timing ─┼─► load n ─┘      ▲
                                                   └─ energy ─┴─► integrator ──► vint
                            trim_dac + threshold current ──► loads p, n
    clk, rst_n ──► hesper_ctrl ──► trim[5:0], thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done

The input stage, splitter and comparator are drawn as one core. The trim DAC, bias, OTA and integrator are schematic cells, and ``hesper_ctrl`` is synthesisable SystemVerilog.

.. image:: core_layout.png
   :width: 40%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``anode``, ``cathode``
     - analog in
     - SiPM terminals through external 100 nF coupling capacitors
   * - ``iref``
     - analog in
     - 10 uA bias reference into the pin
   * - ``clk``
     - in
     - 100 MHz clock
   * - ``rst_n``
     - in
     - asynchronous reset, calibration starts at its release
   * - ``cfg_thr_en``, ``cfg_hyst_en``
     - in
     - threshold and hysteresis enables, followed after calibration
   * - ``trig``
     - out
     - timing edge
   * - ``vint``
     - analog out
     - integrator output, falling from V_ref by 1.33 to 1.69 mV/pC over the corners (200 pC in the channel bench of the run under Performance, extracted core) and held after the gate
   * - ``cal_done``, ``trim[5:0]``
     - out
     - calibration finished, and the code it found
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply ``vdd``
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Reference current ``iref``
     - 10 uA from a high-impedance source
   * - Clock
     - 100 MHz
   * - SiPM
     - 320 pF terminal capacitance, gain 1e6 (160 fC a photoelectron), 7 ns rise, 38 ns decay, 200 pC for a 511 keV event
   * - Load on ``vint``
     - 1 pF (the ADC sampler)

On fast silicon at 70 C and 1.32 V the single-photoelectron SNR is 19.87 dB, 0.13 dB short of the specification's 20 dB (pending list).

The performance table below covers four corners. At eight more corners that cross process, supply, temperature and the passives' corners within these ranges, each block's shortest bench and the threshold bench ran once outside CI, on the extracted core of commit d06efdf, whose circuits are those of the CI run below (design notes, Crossed corners). There the channel gives one edge for each event, the trimmed spread is 0.061 to 0.072 photoelectron sigma and the SNR 20.03 to 21.42 dB, while walk is 168.1 to 199.0 ps, worst with fast silicon, 70 C, 1.08 V and high-value passives, and the front end's headroom rows miss as they do at the four corners.

Start-up
--------

You must release ``rst_n`` at least 6 ms after ``vdd`` and ``iref`` are up and at least 12 ms after the SiPM bias has settled. The 100 nF couplings charge through the SiPM's 10 kohm bias resistors with a 1 ms time constant, and a charging current still flowing at release is trimmed out as an offset that later decays. The trim holds only at the temperature and supply at which it ran, so pulse ``rst_n`` again once the module has reached its working temperature, and after any change of temperature, supply or SiPM bias.

After release the logic holds the integrator in reset, drives ``thr_en`` and ``hyst_en`` low and waits 16 clocks for the front end to settle. It then sets each trim bit from the MSB and decides it by a majority of 15 samples of ``trig``, each taken 4 clocks after its own one-clock ``cmp_rst`` pulse, clearing the bit when the comparator fires. A bit's vote ends as soon as 8 equal samples are in. One pedestal gate of the normal length follows with the input quiet, and ``vint`` is held 8 clocks so that your readout can subtract the pedestal. ``cal_done`` then rises and ``thr_en`` and ``hyst_en`` follow their configuration inputs. The calibration time is given in the table of characteristics below.

Normal operation
----------------

While armed, the integrator is held in reset. A rising ``trig`` opens ``int_gate`` and releases ``int_rst`` at once. The gate stays open for 32 clocks (320 ns), ``vint`` is held for 8 clocks for your ADC, and ``int_rst`` is asserted for 4 clocks before the channel re-arms. Read ``vint`` during the hold and subtract the pedestal taken at calibration.

Performance
-----------

Every row of the specification at every corner. The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 70 C), ss_cold (ss, 1.08 V, 0 C) and ff_cold (ff, 1.32 V, 0 C). The columns "ff_cold temp=70" are fast silicon at 70 C with the passives of ff_cold, at 1.08 and 1.32 V, where the rows whose names end in ``_ff_hot`` run. "Extracted core" means the channel with its drawn core extracted (wiring capacitance, parallel fingers merged) and the bias, trim DAC, OTA and integrator from their schematics. "Extracted" means the core alone, and "model" the real-number model with its parameters from block runs at that corner. Rows still open are listed in the project's pending list with their figures.

.. performance begin: written by scripts/datasheet.py

From make test run by .ci/run in a fresh clone of commit 47216b6 on 2026-12-21 with an empty HOME, which passed in 27 min 00 s on 8 cores, with signoff/core.toml at SIGNOFF PASS and signoff/hesper_trim.toml at SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold temp=70 vdd=1.08
     - ff_cold temp=70 vdd=1.32
     - Source
   * - function_typical
     - events
     - 2
     - 
     - 
     - 
     - 
     - 
     - extracted core
   * - function
     - events
     - 2
     - 2
     - 2
     - 2
     - 
     - 
     - extracted core
   * - power
     - mW
     - 7.723
     - 
     - 
     - 
     - 
     - 
     - extracted core
   * - snr
     - dB
     - 20.86
     - 20.93
     - 21.61
     - 20.52
     - 
     - 
     - extracted core
   * - snr_stretch
     - dB
     - 20.86
     - 20.93
     - 21.61
     - 20.52
     - 
     - 
     - extracted core
   * - zin_anode
     - ohm
     - 25.07
     - 34.83
     - 30.58
     - 18.83
     - 
     - 
     - extracted core
   * - zin_cathode
     - ohm
     - 24.99
     - 38.52
     - 28.36
     - 16.34
     - 
     - 
     - extracted core
   * - walk
     - ps
     - 178.7
     - 185.1
     - 183.3
     - 165.5
     - 
     - 
     - extracted core
   * - walk_stretch
     - ps
     - 178.7
     - 185.1
     - 183.3
     - 165.5
     - 
     - 
     - extracted core
   * - threshold_spread
     - photoelectron
     - 0.06464 (sigma, 30 samples)
     - 0.08167 (sigma, 30 samples)
     - 0.07143 (sigma, 30 samples)
     - 0.05758 (sigma, 30 samples)
     - 
     - 
     - extracted core
   * - threshold_spread_untrimmed
     - photoelectron
     - 1.728 (sigma, 30 samples)
     - 1.679 (sigma, 30 samples)
     - 1.819 (sigma, 30 samples)
     - 1.789 (sigma, 30 samples)
     - 
     - 
     - extracted core
   * - calibration
     - LSB
     - 0 to 0 (5 samples)
     - 0 to 1 (5 samples)
     - 0 to 1 (5 samples)
     - 0 to 0 (5 samples)
     - 
     - 
     - extracted core
   * - ota_phase_margin
     - degree
     - 88.73
     - 90.07
     - 94.11
     - 84.75
     - 
     - 
     - schematic
   * - energy_inl
     - % of full scale
     - 0.5886
     - 0.9048
     - 0.654
     - 0.4578
     - 
     - 
     - model
   * - model_agreement
     - ps
     - 31.59
     - 14.1
     - 11.24
     - 44.98
     - 
     - 
     - model
   * - logic_bench
     - failures
     - 0
     - 
     - 
     - 
     - 
     - 
     - logic
   * - logic_reset
     - outputs
     - 0
     - 
     - 
     - 
     - 
     - 
     - logic
   * - flow_violations
     - violations
     - 0
     - 
     - 
     - 
     - 
     - 
     - logic
   * - slack_slow
     - ns
     - 0.2944
     - 
     - 
     - 
     - 
     - 
     - logic
   * - slack_fast
     - ns
     - 0.1244
     - 
     - 
     - 
     - 
     - 
     - logic
   * - headroom_quiet
     - mV
     - -115.4 to -107.8 (30 samples)
     - -122.4 to -115 (30 samples)
     - -123.9 to -117 (30 samples)
     - -106.4 to -98.45 (30 samples)
     - 
     - 
     - extracted core
   * - headroom_pulse
     - mV
     - -110.8
     - -117.8
     - -119.6
     - -101.6
     - 
     - 
     - extracted core
   * - branch_current
     - uA
     - 100.1
     - 97.34
     - 93.46
     - 105.7
     - 
     - 
     - extracted core
   * - function_ff_hot
     - events
     - 
     - 
     - 
     - 
     - 2
     - 2
     - extracted core
   * - snr_ff_hot
     - dB
     - 
     - 
     - 
     - 
     - 20.03
     - 19.87
     - extracted core
   * - threshold_spread_ff_hot
     - photoelectron
     - 
     - 
     - 
     - 
     - 0.07237 (sigma, 30 samples)
     - 0.07527 (sigma, 30 samples)
     - extracted core
   * - startup
     - mV
     - 0.4192
     - 0.1848
     - 0.1514
     - 0.6115
     - 
     - 
     - extracted core
   * - power_corners
     - mW
     - 7.713
     - 6.504
     - 6.532
     - 9.081
     - 
     - 
     - extracted core
   * - booster_loops
     - degree
     - 85.79
     - 86.61
     - 86.65
     - 85.44
     - 
     - 
     - extracted core
   * - dump_servo
     - degree
     - 82.97
     - 84.83
     - 84.07
     - 80.92
     - 
     - 
     - extracted core
   * - core_zin
     - ohm
     - 25.07
     - 38.52
     - 30.58
     - 18.83
     - 
     - 
     - extracted

.. performance end

Characteristics
---------------

These figures are not rows of the specification. Each names the bench of the run above that made it. The jitter is an estimate, the rms noise from ``.noise`` divided by the slope of the load difference at half of one photoelectron's peak, because the devices are silent in a transient. Larger pulses have a steeper slope at the threshold and less jitter.

The decision noise is the noise that the comparator sees during calibration, left after the 15-sample vote. Noise below 1 MHz stays nearly constant over the 0.9 us of one vote and is not averaged, while the faster part is reduced as a majority of 15 samples reduces it, by a factor of sqrt(pi/30). Add it in quadrature to the trimmed spread for silicon: at ss_hot the trimmed sigma of the DC bench and this term together give the spread you should expect.

The baseline shift is an estimate. Every event's charge returns through the coupling capacitors over their 1 ms time constant, so at an event rate r the mean input current moves by Q times r against the signal, which raises the effective threshold by Q r / I_pe photoelectrons. Above a few thousand events per second you should run the calibration with the expected rate present or correct the threshold for it.

The recovery is the time after the onset of a 200 pC pulse until the load difference returns for good to within 0.1 V_pe of its value before the pulse. The loads clip during the pulse and undershoot after it.

.. figures begin: written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - V_pe, one photoelectron at the comparator input
     - mV
     - 19.67
     - 19.10
     - 20.62
     - 19.26
     - snr
   * - Jitter of one photoelectron, estimate from .noise over the slope at half its peak
     - ps
     - 2429
     - 2606
     - 2300
     - 2366
     - snr
   * - Noise at the comparator input below 1 MHz
     - uV
     - 654
     - 657
     - 687
     - 635
     - snr
   * - Decision noise after the 15-sample vote
     - photoelectron
     - 0.043
     - 0.044
     - 0.041
     - 0.044
     - snr
   * - Trimmed spread with the decision noise, for silicon
     - photoelectron
     - 0.078
     - 0.093
     - 0.083
     - 0.072
     - threshold and snr
   * - Trimmed threshold, mean of the samples
     - photoelectron
     - 0.581
     - 0.654
     - 0.568
     - 0.595
     - threshold
   * - I_pe, median of the threshold samples
     - uA
     - 1.846
     - 1.659
     - 1.756
     - 2.000
     - threshold
   * - Baseline shift at 1000 events/s of 200 pC
     - photoelectron
     - 0.108
     - 0.121
     - 0.114
     - 0.100
     - threshold, estimate
   * - Baseline shift at 10000 events/s of 200 pC
     - photoelectron
     - 1.083
     - 1.205
     - 1.139
     - 1.000
     - threshold, estimate
   * - Baseline shift at 100000 events/s of 200 pC
     - photoelectron
     - 10.835
     - 12.054
     - 11.387
     - 9.999
     - threshold, estimate
   * - Fall of vint over the charge of 200 pC, pedestal taken off
     - mV/pC
     - 1.50
     - 1.34
     - 1.33
     - 1.69
     - channel
   * - Recovery after 200 pC to within 0.1 V_pe
     - ns
     - 895
     - 
     - 
     - 
     - channel
   * - Calibration time from reset release
     - us
     - 2.96
     - 
     - 
     - 
     - channel
   * - Quiet power, core
     - mW
     - 5.093
     - 4.310
     - 4.325
     - 5.994
     - power_blocks
   * - Quiet power, bias
     - mW
     - 2.247
     - 1.895
     - 1.916
     - 2.626
     - power_blocks
   * - Quiet power, dac
     - mW
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - power_blocks
   * - Quiet power, ota
     - mW
     - 0.333
     - 0.267
     - 0.261
     - 0.413
     - power_blocks
   * - Quiet power, integrator
     - mW
     - 0.039
     - 0.031
     - 0.030
     - 0.049
     - power_blocks
   * - Quiet power, total
     - mW
     - 7.713
     - 6.504
     - 6.532
     - 9.081
     - power_blocks
   * - Core size (input stage, splitter, comparator)
     - um
     - 260.6 x 674.6
     - 
     - 
     - 
     - make layout

.. figures end

Main curves
-----------

The threshold of each of the 30 mismatch samples at each corner, before and after the start-up trim (``threshold`` bench, DC, extracted core):

.. image:: threshold_trim.png

The delay of ``trig`` after the pulse onset from 160 to 240 pC (``walk`` bench). Walk is the spread of these delays:

.. image:: walk_charge.png

The input impedance of each pin from 1 to 100 MHz (``zin`` bench, threshold current on). The booster loops lower it below a few MHz, so it rises towards the common gates' own 1/gm above that:

.. image:: zin_frequency.png

The integrator output after the gate against charge from 10 to 250 pC, and each point's deviation from the best straight line in percent of full scale (``model`` bench, the real-number model with its parameters from block runs at each corner). The energy INL row is the largest of these deviations. The output falls with charge from V_ref, so a larger charge gives a lower ``vint``:

.. image:: vint_charge.png

The load difference for one photoelectron and for a 200 pC pulse in the whole channel at tt (``channel`` bench, trimmed code, threshold and hysteresis on). Note that a firing comparator kicks its own loads by about 0.7 V_pe after the edge:

.. image:: load_waveforms.png
