Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each fault below came with a failing case worked by hand. The plan was fixed for all of them and no requirement was eased. A second reading of the plan, also by hand, added cases 12 to 15.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The splitter's standing current reaches the integrator through both energy copies. One microampere over the 320 ns gate is a hundred times a single photoelectron's step, and its spread is six photoelectrons.
     - blocks function rows
     - Each energy copy's standing part is cancelled by a matched source from its branch's bias. One pedestal gate runs after calibration and the bench judges the single-photoelectron step net of it.
     - ``channel`` at every corner, printing ``pedestal_mv`` and each event's net step
   * - 2
     - With the timing copies' standing current in 10 kohm loads returned to the rails, the quiet load difference is -5.7 V_pe at tt and -12 V_pe at ff_cold, beyond the DAC's range.
     - blocks threshold and calibration rows
     - The timing copies' standing part is cancelled at the loads, and both loads return to one reference.
     - ``threshold`` reports the untrimmed threshold at every corner; ``calibration`` prints its code
   * - 3
     - The 0.5 V_pe crossing lies on the pulse's foot, where it rises as t cubed, and moves 178 ps from 160 to 240 pC with a 25 MHz load pole.
     - blocks walk
     - Load pole near 80 MHz, mirror pole of 800 MHz or more, walk budgeted as waveform crossing spread plus comparator delay change.
     - ``walk`` at every corner, printing ``walk_ps`` and ``crossing_spread_ps``
   * - 4
     - A plain cascode into a 50 uA splitter diode gives Zin of 55 to 67 ohm at ss_hot.
     - blocks zin rows
     - The Zin budget includes the drain load, so the splitter input is a low-impedance node.
     - ``zin`` at every corner
   * - 5
     - A DC bench that reads the comparator's input voltage at its trip sees only the comparator's own offset, so trimmed and untrimmed spreads read the same.
     - the threshold figure cannot measure its row
     - Thresholds are input-referred: the differential DC test current at the pins at the rising trip, divided by I_pe, swept through both signs.
     - ``threshold``, which sweeps the pin current from negative to positive
   * - 6
     - The 100 nF couplings settle with a 1 ms time constant while the search starts 160 ns after reset, so the code lands several V_pe off or on a rail.
     - blocks the function on silicon
     - Reset must be released at least 6 ms after supply, reference and SiPM bias are up (12 ms after a SiPM bias change, case 12), and a new reset re-runs calibration.
     - ``calibration`` with the cathode coupling uncharged at reset release (``make robustness``), recorded in the design notes
   * - 7
     - The single photoelectron crosses 0.6 to 0.7 V_pe 23 to 30 ns after onset, so a 25 ns edge window fails at ss_hot.
     - blocks function
     - ``events_ok`` accepts one edge within 60 ns of onset.
     - ``channel`` at every corner
   * - 8
     - At ff_cold the cap corner makes C_f 9 pF, so 250 pC leaves vint at 0.19 V where the output stage leaves saturation.
     - degrades energy INL
     - C_f is 12 pF and V_ref keeps vint at 0.3 V or more at full scale at every corner.
     - ``model`` block run of the OTA gain at the bottom of the swing at every corner, printed as ``ota_gain_bottom_db`` (79.7 dB at ff_cold with vint at 0.44 V, 74.7 to 79.7 dB over the four corners in the CI run of ddb8765); ``energy_inl``
   * - 9
     - Mirrored 72:1 from a 10 uA reference with one L = 1 um instance, each mA source is within 0.28 %, so the untrimmed sigma is 2.8 V_pe.
     - blocks threshold spread
     - Subtraction current mirrored from its own branch's bias source, last stage 1:4 or less, L of 2 um or more and four or more instances per mA source.
     - ``threshold`` untrimmed spread, 30 samples at every corner
   * - 10
     - The SNR budget leaves out the gate-node noise of the mA mirrors, which costs 6 dB at ss_hot, and was set at tt.
     - blocks SNR
     - Every mA source gate is filtered, and the SNR budget is set at ss_hot.
     - ``snr`` at every corner, noise integrated from 1 kHz
   * - 11
     - The trimmed-spread sum was set at tt and reaches 0.099 V_pe at ss_hot, so a 30-sample sigma fails more often than not.
     - degrades threshold spread
     - LSB sized at ss_hot (0.16 V_pe or less) and the trimmed sum budgeted at 0.075 V_pe.
     - ``threshold`` trimmed spread, 30 samples at every corner
   * - 12
     - A 30 V SiPM bias switched on 6 ms before reset release still drives 7.4 uA into the cathode pin. The search nulls it as an offset, and when it decays the comparator sits 2.4 V_pe towards firing, so ``trig`` sticks high.
     - blocks function on silicon
     - Reset release at least 12 ms after the SiPM bias reaches its final value, stated in the datasheet.
     - ``calibration`` with the 7.4 uA left 6 ms after the bias came up (``make robustness``), recorded in the design notes
   * - 13
     - One noisy sample per bit adds about 0.6 LSB of decision noise, so the real trimmed spread exceeds 0.1 V_pe at ss_hot although every simulated row passes, because devices are silent in transient.
     - degrades threshold spread on silicon
     - Each bit is decided by a majority of 15 samples, each after its own comparator reset. The noise left after voting is to be added to the trimmed-spread budget from ``.noise``.
     - ``tests/rtl/ctrl_test.sv`` for the voting; the datasheet adds the decision noise after the vote, from ``.noise`` and the comparator's slope, to the trimmed spread for silicon (0.080 to 0.086 photoelectron in the CI run of ddb8765)
   * - 14
     - After the pedestal gate the integrator is left floating and is not reset, and between events it waits with its reset open, so leakage moves vint by one photoelectron in 3 ms.
     - blocks function
     - ``int_rst`` is asserted whenever the channel is armed and released as ``int_gate`` opens, in the pedestal gate too.
     - ``tests/rtl/ctrl_test.sv``; ``channel``
   * - 15
     - SNR and walk bind on the extracted core, but their rows sit in a configuration of schematics, so a core with layout parasitics, DRC errors or an LVS mismatch would still pass.
     - blocks snr and walk sign-off
     - The core is drawn and listed with its layout, so every channel bench, snr and walk among them, simulates its extracted netlist. A configuration of kind analog carries its DRC, LVS and extraction.
     - ``signoff/core.toml`` (DRC, LVS, ``core_zin``); every bench of ``signoff/hesper_trim.toml`` on the extracted core

Review after the first circuit
------------------------------

The changes made to the plan after the first transistor circuit were read by one reviewer who had no part in them, with the first circuit's schematics, benches and figures, by hand calculation. Every fault below is fixed in the plan, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold the threshold bench's DC sweep stopped at the trip because hysteresis folds the transfer, and some trim-search operating points failed, so 22 of 30 samples gave no figure.
     - blocks threshold spread
     - Trips are found with hysteresis off, which does not move the rising trip, and the trim search takes an operating point of its own at each trial code.
     - ``threshold`` at every corner with every sample converging; ``benches/blocks/threshold_hysteresis.spice`` once at tt, where hysteresis off and on agree within 8.4 nA (0.005 V_pe)
   * - R2
     - The untrimmed sigma is 1.6 to 1.8 V_pe and its mean moves from -1.4 to +1.6 V_pe over the corners, against a trim range of +-4.1 V_pe.
     - blocks threshold spread
     - LSB = sigma_u / 8 at ss_hot with sigma_u from a run where all 120 samples converged (``dac_scale`` = 1.81 in ``trim_dac``), and the systematic residue cancelled to within 0.5 sigma_u.
     - ``threshold`` untrimmed mean and sigma at every corner; ``dac_scale`` prints LSB, range and threshold current at every corner
   * - R3
     - One ss_hot sample read -29 V_pe untrimmed, taken for a gain collapse.
     - blocks threshold spread
     - The sample was a bench fault (a photoelectron read from a transient that had not settled). Headroom is now a row of the project at every corner, quiet over 30 samples and at a 250 pC peak on nominal devices.
     - ``headroom`` at every corner (rows ``headroom_quiet``, ``headroom_pulse``, ``branch_current``)
   * - R4
     - The timing mirror pole is 140 to 243 MHz because the diode carries only I_s while its node carries about 2.5 pF.
     - blocks walk
     - A pole list and a capacitance budget came first. They show the input pole (about 6 MHz) and the loads (58 to 68 MHz) as the slow poles, not the mirror.
     - ``walk`` at every corner with the crossing spread apart; ``benches/blocks/timing_poles.spice``; the pole list and budget in the design notes
   * - R5
     - A faster timing path widens the noise band ahead of the mirror.
     - blocks SNR with the walk fix
     - Every timing-path change reruns ``snr`` with the noise split by where it enters.
     - ``snr`` at every corner, printing ``noise_<block>_uv`` from ``scripts/noise_split.py``
   * - R6
     - The trimmed sum was 0.084 V_pe with terms the DC bench cannot see, and 0.091 at ss_hot with an LSB sized at tt.
     - degrades threshold spread
     - The budget holds the terms the DC bench sees at ss_hot (0.072 V_pe), and the mean trimmed threshold is printed at every corner.
     - ``threshold`` trimmed sigma and mean at every corner; the budget in the design notes
   * - R7
     - A fresh-clone CI run took about 52 minutes on 8 cores, most of it fine DC sweeps of the threshold bench.
     - costs the 30-minute CI aim
     - Coarse and fine sweeps at 10 nA with operating points only where the search needs them, votes that end once a majority is in, a calibration sweep that stops at its first trip, and a CPU budget for every bench.
     - ``.ci/run`` prints its wall time; the budget is in the design notes

Found in crossed-corner runs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - ff, 70 C, 1.08 and 1.32 V: NMOS sources in triode, cathode standing current 71 uA against a 96 uA cancel, calibration at code 63.
     - blocks function
     - NMOS sources two and three times wider, ratios set again.
     - ``function_ff_hot``, ``snr_ff_hot``, ``threshold_spread_ff_hot``
   * - X2
     - ff, 70 C, 1.08 V with high-value passives: walk 199.0 ps, and 168.1 to 199.0 ps over the eight crossed corners. Headroom -98.0 to -121.6 mV at all eight, set by ``xbias.xmnka``.
     - misses walk and headroom rows, as at the locked corners
     - None here: the causes and attempts are those of the ``walk`` and headroom rows, which stay pending.
     - crossed-corner run of d06efdf in the design notes; ``crossed_walk``, ``crossed_headroom`` on the pending list
