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
     - ``model`` block run of the OTA gain at the bottom of the swing at ff_cold (not built yet, on the pending list); ``energy_inl``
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
     - ``tests/rtl/ctrl_test.sv`` for the voting; the budget entry is on the pending list
   * - 14
     - After the pedestal gate the integrator is left floating and is not reset, and between events it waits with its reset open, so leakage moves vint by one photoelectron in 3 ms.
     - blocks function
     - ``int_rst`` is asserted whenever the channel is armed and released as ``int_gate`` opens, in the pedestal gate too.
     - ``tests/rtl/ctrl_test.sv``; ``channel``
   * - 15
     - SNR and walk bind on the extracted core, but their rows sit in a configuration of schematics, so a core with layout parasitics, DRC errors or an LVS mismatch would still pass.
     - blocks snr and walk sign-off
     - A configuration of kind analog for the drawn core, running the snr and walk limits on its extracted netlist.
     - not built yet, on the pending list as ``core``
