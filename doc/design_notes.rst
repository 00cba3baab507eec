Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulations at tt unless a corner is named.

Front end
---------

Reference mirror ratio
   The 45:1 mirrors that feed the mA reference branches gave 586 uA instead of 450 uA. The drain-source step between the diode and its copy moves an L = 2 um NMOS by about 2.3 % per 100 mV. The ratios were trimmed at tt, so the branch current still moves over corners.

Quiet residue at the loads
   The standing current I_s is the difference of a 1.8 mA and a 1.7 mA source, so a 27 mV drain mismatch between the two gave 18 uA at ``tim_a`` and 10 uA at ``tim_c``. Each reference now holds its drain at the level of the node its copies drive, through a low-voltage cascode, and the subtraction ratio was set at tt. About 2 uA of systematic residue is left.

Second trig edge after 200 pC
   In the channel the timing copy came back above the threshold 530 ns after a 200 pC onset and gave a second ``trig`` edge. The subtraction drains swing about 250 mV in such a pulse and couple through Cgd into the mA gate filters, which then recovered with 10 kohm and 49 pF (0.5 us) and put 2 to 3 uA on the cathode copy. The filter resistors were cut to 2 kohm. The booster loop then still rang (damping about 0.8), so its capacitor was doubled, which left only a negative tail.

Energy copy compressed
   The energy cascodes (0.4 and 1 um wide) were starved at 15 to 37 uA in a large pulse, the copy's node fell to 0.11 V and the copy device entered triode. Only 71 % of the charge of 200 pC reached ``ener``. Wider cascodes (4 and 10 um) raised it to 88 %.

Noise and input impedance at ss_hot
   The SNR at ss_hot was 18.1 dB with 2.08 mV rms at the loads, and the anode's Zin was 49.8 ohm. A device-by-device ``.noise`` breakdown put the kT/C noise of the four 49 pF gate filters first and the boosters next. The filters were raised to 196 pF and the boosters to 60 uA with 96 pF loop capacitors, which gives 20.6 dB and 33.9 ohm at ss_hot.

Booster replica fingers
   A booster device moved to 6 um fingers while its bias replica kept 4 um fingers, which moved the cathode's level off the reference drain level and the cathode residue from 0.3 to -3.5 uA. Both now have the same finger width.

Timing path
-----------

Hysteresis twice too large
   Scaling the hysteresis source down from a 0.5 um diode gave 1.5 uA instead of 0.67 uA. The source was lengthened to 5 um, which gives 0.215 V_pe.

Load pole at 60 MHz
   With 8.3 kohm loads the node carried 0.32 pF, mostly the input pair's gate and Miller capacitance. The pair was shrunk to 16/0.6 um and the loads cut to 6.6 kohm, which gives 75 MHz with the DAC switches.

Delay change
   With the threshold current on, the quiet input sits 0.5 V_pe below the trip, so the second stage slews from its rail and the delay changed by 28 to 30 ps from 160 to 240 pC. More current in the preamplifier (120 uA) and second stage (80 uA) brought it to 25.7 ps at tt.

Comparator offset
   The second stage balanced with its output near 0.67 V while the following logic gate switched at 0.55 to 0.6 V, which the preamplifier's gain of about 7 referred back as -2.2 mV at tt and -4.4 mV at ss_hot. The gate's NMOS is now a current sink from the bias diode, so the gate trips where the second stage balances, within 0.6 mV at every corner. The sink made the stage slower, and the delay change from 160 to 240 pC rose to 31 to 37 ps against 30 ps.

Mid-scale DNL
   DAC switches of one size left the MSB units about 70 mV less drain voltage, which with the units' finite output resistance gave 0.28 LSB of DNL at mid-scale. Switch width now scales with the bit weight, giving 0.014 LSB.

Energy path
-----------

OTA gain
   A single-stage folded cascode stopped at 54 to 55 dB, because with V_ref at 0.65 VDD only 0.38 to 0.42 V is left above ``vint`` for the PMOS source and cascode, where these PMOS devices still have little output resistance. The OTA is now a folded-cascode first stage with an NMOS common-source output stage, giving 84 to 89 dB and sinking well over 150 uA.

Phase margin
   The first compensation gave 35 degrees because the nulling resistor was too small. It was lengthened, then retuned once the output stage current rose.

Dump offset
   The dump node, made by an NMOS follower down from V_ref and a PMOS follower back up, sat 73 mV off V_ref. The NMOS follower was resized to 1.4/1 um, which gives -3 mV at tt.

Incomplete reset
   The reset gate of about 2 kohm with the 12 pF feedback capacitor left ``vint`` 50 mV short of V_ref after a 40 ns reset at ss_cold. The reset gate, its buffers and the output pull-up were made stronger.

Reference kicked during reset
   The OTA's 60 uA tail was larger than each 50 uA fold source, so in a reset the fold node collapsed, the input pair entered triode and kicked V_ref by 30 mV through its gate capacitance. The fold sources are now 70 uA and the input pair a quarter of its area.

Reset residue
   After a 250 pC event ``vint`` stood 1.36 mV off its reset level 40 ns into the reset at tt. The output edge kicked the pull-up's bias line by 3.5 mV through its Cgd, and the line recovered with the diode's 10 ns. A 20 pF cap_cmim on that line gives 0.06 mV at tt. At the ss corners about 1 mV is left.

Dump offset
   The two followers that make the dump node could not match over corners (+16 mV at ss_cold, -12 mV at ff_cold). A servo now compares the dump with V_ref and drives the NMOS follower, which holds the dump within 2.6 mV of V_ref at every corner.

Channel and benches
-------------------

Single photoelectron read short
   In the first joined channel the single photoelectron gave a net step of 31 % of the expected one. Its small signal crossed the threshold late, 40 ns after onset, so much of its energy had already gone to the dump, and a pedestal of -8.6 mV, mostly a 0.24 uA energy residue, moves by 0.27 mV for each clock of gate length, which is one photoelectron. The faster energy copies and the front end's later fixes gave 78 % with a -3.8 mV pedestal.

Clock cost
   An analog 100 MHz clock source with 100 ps edges made ngspice resolve every edge, and a 300 ns slice of the channel took 41 s, a quarter of it for the clock alone. The clock only reaches the logic, so the bench wrappers now make it in Icarus.

Solver settings
   Gear integration with reltol = 1e-4 gave the same channel figures to four digits as the default trapezoidal method and tolerances, and took 1.5 times as long. The default is used.

Long subcircuit lines
   xschem wraps a ``.subckt`` line of more than about 125 characters into a commented continuation, and the netlist step restored only the first line, so a cell lost its last ports. The netlist step now restores the continuation too.

Values lost between analyses
   A vector made with ``let`` belongs to the plot of its analysis and is gone after the next ``op`` or ``tran``. The benches carry values from one analysis to the next in control variables (``set name = "$&vector"``).

Comparisons in ``.control``
   ``if v(trig) > v(half)`` stopped every run with "ambiguous output redirect", because the control language reads ``>`` as a redirection. The benches use ``gt`` and ``lt``.

Co-simulator started twice
   A deck that ran ``op`` before ``tran`` to compute its stop time failed with "mismatched XSPICE/co-simulator input counts: 2/0", because the second analysis loads Icarus again. The deck now runs its own ``.tran`` card, whose stop time is a parameter expression.

Long reset in the co-simulation
   A free-running clock in Icarus made a run whose reset lasts 6 ms step through 1.2 million clock edges. A clock that stops during reset never clocked the reset in, because Icarus sees no falling edge on an input that starts low, and the logic stayed unknown. The wrappers now give two clock edges at start and then run the clock only out of reset.

Operating points that would not converge
   At ss_cold the channel's first operating point failed ("timestep too small", singular-matrix warnings at the bias block's V_ref divider), and so did 2 of the 30 threshold-bench samples at tt and 6 of the first 10 at ss_cold. Two causes were found. The logic's outputs were unknown at time zero, so the bridges held ``int_rst`` low and ``vg`` had no DC path, with the OTA open-loop. The bench wrappers now present the logic's reset levels until the first clock edge. The remaining failures were gmin and source stepping wandering off to tens of volts. A shunt of 1e12 ohm from every node to ground (``rshunt``, 1 pA per volt) let a failing tt threshold sample converge with no warning and the ss_cold channel run, and is set for every bench. It is not enough at ss_cold for the threshold bench: in the ``make test`` run 22 of its 30 ss_cold samples still failed their operating point, while every sample at the other three corners converged. The bias block's start-up path at 1.08 V and 0 C is the next thing to fix.

Trim range against the untrimmed spread
   With the references in four or more instances at L = 4 um, the untrimmed sigma is 1.6 to 1.8 photoelectrons (threshold bench, 28 to 30 samples at tt and ss_hot, a corner run before the node shunts were added), while the DAC's LSB of 0.13 V_pe was sized for a sigma of 1.3 and gives a range of about +-4.1 V_pe. In that run one sample at tt (untrimmed -4.4) and one at ss_hot (-5.8) lay beyond the range, and their trimmed thresholds of 1.23 and -1.65 photoelectrons made the sigma of the trimmed values 0.21 and 0.41, while the other samples trimmed to a sigma of about 0.04. The ``make test`` run gives the same picture at tt and ff_cold, and one ss_hot sample at -29 photoelectrons that needs a look of its own. The LSB should follow the measured spread (sigma_u / 8, about 0.22 V_pe): m of MREF from 56 to 33 and the threshold current from 8 to 5 units.

Start-up with the couplings charging
   ``make robustness`` runs ``calibration_startup`` at tt on the schematics with the cathode coupling short of its settled charge at reset release. With the SiPM bias just switched on (2.75 mA into the cathode pin at release) the search lands on code 31, 32 codes away from an exhaustive sweep made right after it, so the code means nothing. Six milliseconds after a 30 V switch-on (7.4 uA left) the search and the sweep agree, but the code is 49 against 31 with the couplings settled. That is 18 codes, about 2.3 V_pe towards firing once the current has decayed, against a 0.5 V_pe threshold. Reset release must therefore wait at least 12 ms after the SiPM bias reaches its final value, which leaves under 0.02 V_pe from 60 V, and the README says so.

Layout
------

Generator gate bar
   Magic's MOS generator with ``conn_gates 1`` draws its Metal2 gate bar 0.15 um below the drain and source Metal2 at L = 2 um, which gave 1493 M2.b errors in the first draw. The gate contacts now stay on Metal1 (``viagate 0``) and each drops 0.3 um to a Via1 of its own, which also clears the generator's gate Via1 that sat 0.12 um from the drain Metal2 at W = 0.5 um. In a matrix of L = 0.13 to 2 um, W = 0.5 to 10 um and one or two fingers the kit's deck then finds only minimum areas and latch-up distances, which the drops, stubs and guard rings of the core supply.

MIM size
   One 127 um square MIM is 16129 um2 against the kit's 5625 um2 for one device (MIM.g), so each booster capacitor is drawn as four 63.5 um squares. The LVS sums the area of parallel capacitors, so the schematic's 127 um, m = 4 still matches.

TopMetal1 bars at the capacitors
   Bars that joined the capacitor columns at 0.85 um from the plates' own TopMetal1 gave 17 TM1.b errors. The bars now sit 1.5 um beyond the MIM, reached by extensions of the generator's tabs.

rppd without EXTBlock
   Magic writes rppd without EXTBlock (111/0), so LVS saw no resistor. ``layout/extblock.py`` copies each rppd cell's pSD to EXTBlock. Resistor units 0.6 um apart then left 0.24 um between blocks (EXTB.b, 0.31 um), so resistor rows use a 1.0 um gap.

Cathode Zin doubled after extraction
   The first extracted ``core_zin`` at tt gave 50.5 ohm at the cathode against 24.5 ohm on the schematic. With the code at 32 and the threshold current off, the comparator's operating point sits at its balance, and the AC analysis linearises the latch with a large gain. The extracted 0.5 fF from ``fire_n`` to the cathode's common-gate node then fed that gain back to the input. With the threshold current on, as in an armed channel, the extracted core gives 23.7 and 25.3 ohm at tt. The same balance raises the anode's Zin of the channel's ``zin`` bench from 23.8 to 39.2 ohm on the schematic.

Block symbols
   xschem found no ``input_stage.sym`` beside ``core.sch``, because the kit's xschemrc puts only library folders on the path. The netlist step appends ``xschem/`` to ``XSCHEM_LIBRARY_PATH``.

Mirror nodes loaded by the fingers
   In the first draw every drain and source finger carried the generator's Metal2 and a Metal2 run up to its strap. The extracted core put 1.27 pF of wiring on ``drain_a`` (723 fF of it to ``anode`` along the common-gate fingers) and 1.36 pF on ``drain_c``, against 50 fF estimated, and the channel's ``walk`` at tt read 224 ps against 159 ps on the schematic. Fingers now stay on Metal1 and meet their straps through Via1 and Via2 where the strap crosses them, which leaves 0.83 and 0.92 pF.

Comparator slowed by its wiring
   From the load crossing to ``trig`` the extracted comparator took 1.46 ns at tt against 0.40 ns on the schematic. Removing the wiring capacitance of its own nets in that netlist brought it back to 0.44 ns. The second-stage output ``s2`` and the NOR output ``fire`` carried 50 to 90 fF, largely to neighbouring straps and trunks, and an inverter's input and output side by side doubled through the Miller effect. The switching nets now run on trunks right of their rows, 1 um apart, with straps beyond the supply strap and the second stage at the right end of its rows. The ``trig`` delay at 160 pC fell from 3.39 to 3.09 ns (1.92 ns on the schematic), so most of the excess is still there. The channel's ``walk`` at tt on the extracted core reads 206 ps (crossing spread 186 ps) against 159 ps (161 ps) on the schematic.

Load node next to a switching trunk
   The ``fire`` trunk ran 0.8 um beside the ``tim_a`` trunk, which coupled 4.2 fF from a full-swing node to a load node of about 0.4 pF. In the channel's ``snr`` bench at tt the single photoelectron then peaked at 31.0 mV on the loads against 19.9 mV on the schematic, because the kick from ``fire`` added to the pulse. Switching nets now keep their trunks right of the rows, the coupling from them to ``tim_a`` and ``tim_c`` is 0.5 fF, and the peak reads 20.1 mV.

Latch-up distance in tall rows
   With the switching straps 1 um apart, the comparator's logic row grew to 43 um, and two of its NMOS sat more than 20 um from the guard ring (LU.b). Rows whose ring lies more than 12 um from the devices now get a tap line beside them.
