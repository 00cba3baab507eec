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

Front end at fast silicon and 70 C
   On ff devices at 70 C the calibration ended at code 63 at both 1.08 and 1.32 V, and a single photoelectron gave no ``trig`` edge. The L = 4 um NMOS sources on ``gate_na`` and ``gate_nc`` (the anode subtraction units, the cathode bias units, the timing cancel ``xmxc`` and the bias references ``xmnra``, ``xmnrc`` and ``xmncc``) need a V_dsat of 0.32 to 0.33 V there, while their drains sit at 0.24 to 0.28 V, because ``cathode``, ``drain_a`` and the reference drains all follow gate-source voltages that fall when hot. In triode the cathode units carried 1.9 % less than their reference, whose drain sat 16 mV higher, so the cathode branch's standing current, the difference of two 1.7 mA sources, fell from 105 to 71 uA while its cancel still sank 96 uA. The 24 uA left over pulled ``tim_c`` and, through ``lref``, ``tim_a`` down, the cancel cascode went into triode and a photoelectron gave half its signal.

   The sources on ``gate_na`` are now three times wider and those on ``gate_nc`` twice as wide, at the same length and current, so they need 0.21 and 0.25 V at ff and 70 C. The subtraction ratios were set again at tt (``MPCA`` 92.88 um, ``MNCC`` 38.0 um) and the energy cancels' lengths too (``MYA`` 3 um by 12.17 um, ``MYC`` 2 um by 12.9 um). The wider sources turned more of the gate filters' kT/C and reference noise into current, so the filters went from 2 kohm and 196 pF to 4 kohm and 392 pF.

   With ff at 70 C written ff_hot, the CI run of ad0e323 (fresh clone, extracted core) gives at ff_hot, at 1.08 and 1.32 V, one edge for each event after the calibration (``events_ok`` 2), a trimmed sigma of 0.0724 and 0.0753 photoelectron over 30 samples, and 20.03 and 19.87 dB of SNR. A run of commit 2f7e2fb, before the gate filters changed, calibrated to codes 35 and 39 there, with an untrimmed sigma of 1.90 and 1.87. At the four corners SNR reads 20.86, 20.93, 21.61 and 20.52 dB (tt, ss_hot, ss_cold, ff_cold), against 20.78, 20.80, 21.39 and 20.46 dB before the change. Quiet, on nominal devices and the schematics, the least margins at ff_hot are ``xmsa`` 40 mV, ``xmic`` 10 mV, ``xmxc`` 18 mV and the references 11 to 43 mV, where they were -61, -66, -88 and -58 to -44 mV, and the loads sit 17 mV apart at 1.08 V and 38 mV at 1.32 V, against 108 and 178 mV.

   The change costs elsewhere, in the same CI run. The untrimmed sigma at the four corners went from 1.43 to 1.56 photoelectron to 1.68 to 1.82, and the trimmed sigma is 0.0646, 0.0817, 0.0714 and 0.0576 against 0.0675, 0.0645, 0.0725 and 0.0728. Walk reads 178.8, 185.1, 183.3 and 165.5 ps against 169.1, 195.4, 170.3 and 159.6 ps, because the wider drains load ``drain_a`` and the cathode. The model's crossing times agree within 45.0 ps at ff_cold against 39.8 ps. The low-voltage cascodes of the NMOS references, ``xbias.xmnka`` and ``xbias.xmnkc``, now sit 60 to 120 mV below saturation at every corner (``headroom_quiet`` -98 to -124 mV against -3 to -127 mV before), since a wider reference at the same current leaves its gate only 0.0 to 0.1 V above the drain level it must hold. The references then act as plain diodes a few tens of millivolts off their copies' drain level, which the ratios set at tt absorb.

   Attempts on the schematics, with the SNR at ff_hot at 1.08 and 1.32 V:

   - Every NMOS source twice as wide: margins at ff_hot 6 to 43 mV, loads 9 and 30 mV apart, 19.32 and 19.19 dB, and 19.98 dB at ff_cold against 20.21 for the narrow sources on the schematics.
   - Every NMOS source three times as wide: margins 17 to 62 mV, 19.32 and 19.16 dB, and 19.83 dB at ff_cold.
   - Cathode sources three and anode sources twice as wide: at ff_cold the loads moved by 5 mV in the first 10 ns of the transient and rang, so ``snr`` read 18.4 dB from a photoelectron that gives 18.8 mV after a 300 ns wait. Not taken.
   - The cathode booster ``xmbc`` at half its width, which lifts ``cathode`` by 55 mV: the cathode standing current rose by 24 uA at every corner, because the references' drains do not follow the cathode. Not taken.
   - Anode sources three and cathode sources twice as wide, taken, then the gate filters at 392 pF (19.96 and 19.80 dB on the extracted core), at 588 pF (20.08 and 19.92 dB) and at 4 kohm and 392 pF (20.03 and 19.87 dB, taken).

   SNR at ff_hot and 1.32 V stays 0.13 dB short. There the photoelectron is 16.8 mV against 19.3 mV at ff and 0 C, because the low-value loads of that passive corner and the lower gain of the anode timing copy (1.32 uA of 2 uA, against 1.43 uA at 0 C, since the subtraction units take 20 % of the signal through their output conductance) meet the noise of 70 C. With high-value passives at ff_hot (crossed corner ff_hot_wcs) the widened core gives 20.38 and 20.24 dB with the old gate filters. Closing it, and giving the reference cascodes their room back, needs the level budget of a front end whose input levels do not come from gate-source voltages, or references whose drains a servo holds at their copies' level.

Timing path
-----------

Hysteresis twice too large
   Scaling the hysteresis source down from a 0.5 um diode gave 1.5 uA instead of 0.67 uA. The source was lengthened to 5 um, which gives 0.215 V_pe.

Load pole at 60 MHz
   With 8.3 kohm loads the node carried 0.32 pF, mostly the input pair's gate and Miller capacitance. The pair was shrunk to 16/0.6 um and the loads cut to 6.6 kohm, which gives 75 MHz with the DAC switches.

Delay change
   With the threshold current on, the quiet input sits 0.5 V_pe below the trip, so the second stage slews from its rail and the delay changed by 28 to 30 ps from 160 to 240 pC. More current in the preamplifier (120 uA) and second stage (80 uA) brought it to 25.7 ps at tt.

Hysteresis source kicking its own load
   On the merged extracted core at tt the channel's single photoelectron gave three ``trig`` edges within 6 ns, so ``events_ok`` fell to 1, while the schematic gave one. The hysteresis source was dumped into VDD while idle, which held its drain node ``hys`` near 0.69 V. When ``trig`` rose and MHYSON switched the source onto load n (``tim_a``, 0.53 V), the charge on ``hys`` and its 7 fF of wiring ran into ``tim_a`` and lifted it by 7 mV, which reversed the small overdrive near threshold before the 0.18 uA hysteresis current could pull the load the other way. The same three edges appeared with reltol at 1e-4 and with a 0.2 ns step limit, so the solver was not the cause. MHYSDUMP now steers the current into load p (``tim_c``) while ``trig`` is low, so ``hys`` always sits near the load level, and the always-off dummy on ``tim_c`` went, since the dump switch now loads that node alike. The quiet offset of the steered current is trimmed out with the rest. The channel at tt on the extracted core then gave one edge for each event (code 33), and ``walk`` 166.5 ps.

Comparator offset moving with the threshold current
   In the full threshold run at ss_cold on the extracted core, sample 28 trimmed to 0.17 photoelectron against a mean of 0.57, and it alone took the trimmed sigma to 0.094. At its code the comparator fired at a load difference of +5 mV with the threshold current off and at -2.7 mV with it on. The threshold current enters one load, so it lowers the loads' common mode by about 9 mV, and with the loads near 0.51 V the comparator's tail sat at 85 mV, below its V_dsat. Its current, the preamplifier's gain and the offset referred from the second stage then followed the common mode. The reference divider's top resistor went from 22.8 to 20.5 um, which lifts the loads by about 27 mV and leaves the tail about 105 mV at ss_cold. Sample 28 then trims to two steps above its quiet trip, and the trimmed sigma at ss_cold reads 0.066 (30 samples, extracted core). The PMOS cascodes at the loads lose the same 27 mV of headroom, and with this change and the 25 fF load capacitor below, ``walk`` on the extracted core moved from 176.8 to 195.1 ps at ss_hot and from 166.5 to 168.8 ps at tt (signoff run at commit 14f03af).

SNR at ff_cold on the extracted core
   The compact comparator left ``snr`` at 19.90 dB at ff_cold on the extracted core against 20.77 dB on the schematic, and the dummies of the hysteresis switches brought it to 19.97 dB. The common gates' channel noise, raised by the SiPM's 320 pF at high frequency, sets most of it (``xm6``, the anode common gate, 0.85 mV of 1.95 mV). A 25 fF MIM capacitor across the loads in the trim DAC narrows the noise bandwidth of the timing path and gives 20.31 dB at ff_cold, 20.62 dB at tt and 20.61 dB at ss_hot, for 5 to 7 ps of walk (ss_hot 176.8 to 183.4 ps, tt 166.5 to 171.5 ps). A 6 um square capacitor gave 20.66 dB at ff_cold for 11 ps of walk.

Comparator offset
   The second stage balanced with its output near 0.67 V while the following logic gate switched at 0.55 to 0.6 V, which the preamplifier's gain of about 7 referred back as -2.2 mV at tt and -4.4 mV at ss_hot. The gate's NMOS is now a current sink from the bias diode, so the gate trips where the second stage balances, within 0.6 mV at every corner. The sink made the stage slower, and the delay change from 160 to 240 pC rose to 31 to 37 ps against 30 ps.

Mid-scale DNL
   DAC switches of one size left the MSB units about 70 mV less drain voltage, which with the units' finite output resistance gave 0.28 LSB of DNL at mid-scale. Switch width now scales with the bit weight, giving 0.014 LSB.

Pole list of the timing path
   From ``benches/blocks/timing_poles.spice`` (quiet channel, code 32, threshold current on) and the transfer from the SiPM's photocurrent to ``tim_c - tim_a``. Each node pole is the node's conductance over its capacitance, both from its AC admittance at 100 MHz. The input pole is 320 pF times the loop the photocurrent sees, the SiPM's 10 ohm plus both pins' Zin at 5.5 MHz.

   .. list-table::
      :header-rows: 1

      * - Pole
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - Zin anode / cathode at 5.5 MHz (ohm)
        - 31.6 / 35.4
        - 36.3 / 41.6
        - 34.6 / 36.8
        - 28.9 / 29.5
      * - Input: 320 pF x (10 ohm + both Zin)
        - 24.6 ns, 6.5 MHz
        - 28.1 ns, 5.7 MHz
        - 26.0 ns, 6.1 MHz
        - 21.9 ns, 7.3 MHz
      * - -3 dB of the whole transimpedance (about 11 kohm)
        - 7.0 MHz
        - 5.2 MHz
        - 4.5 MHz
        - 5.8 MHz
      * - Mirror node ``drain_a``: G, C, pole
        - 3.23 mS, 2.01 pF, 256 MHz
        - 2.97 mS, 2.11 pF, 225 MHz
        - 3.57 mS, 2.05 pF, 277 MHz
        - 3.60 mS, 2.00 pF, 286 MHz
      * - Mirror node ``drain_c``: G, C, pole
        - 3.32 mS, 2.85 pF, 186 MHz
        - 3.16 mS, 2.88 pF, 174 MHz
        - 3.75 mS, 2.95 pF, 202 MHz
        - 3.45 mS, 2.81 pF, 195 MHz
      * - Load ``tim_a``: G, C, pole
        - 154 uS, 375 fF, 65 MHz
        - 148 uS, 390 fF, 60 MHz
        - 147 uS, 403 fF, 58 MHz
        - 163 uS, 382 fF, 68 MHz
      * - Load ``tim_c``: G, C, pole
        - 144 uS, 388 fF, 59 MHz
        - 139 uS, 375 fF, 59 MHz
        - 148 uS, 407 fF, 58 MHz
        - 156 uS, 387 fF, 64 MHz
      * - Comparator preamplifier output ``pan``
        - 1.45 GHz
        - 1.13 GHz
        - 0.85 GHz
        - 1.20 GHz
      * - Comparator second stage ``s2``
        - 1.8 GHz
        - 1.1 GHz
        - 2.0 GHz
        - 3.2 GHz

   The mirror nodes sit at 174 to 286 MHz against the plan's 800 MHz, but the slowest poles are the input (about 6 MHz) and the loads (58 to 68 MHz). A 200 pC pulse at tt shows where the time goes (``tran`` of the walk deck, changes from the quiet values): 1.5 ns after onset the photocurrent is 1 mA, the common gate carries 31 uA more (the input pole integrates), the mirror diode 12.5 uA (the mirror pole lags), the timing copy 11 uA, and the loads about 1.5 uA each, which is the 0.5 V_pe crossing. Walk is the spread of that crossing, so it follows every pole in the chain, in proportion to how much of the early response each one removes.

Capacitance budget of the mirror nodes
   Operating-point capacitances of each device at tt (``benches/blocks/timing_poles.spice`` gives the totals). A drain counts its junction, its intrinsic drain capacitance and its gate overlap; a gate counts its intrinsic gate capacitance and both overlaps; the diode's gate-drain overlap does not count.

   .. list-table::
      :header-rows: 1

      * - Node ``drain_a``
        - fF
        - Node ``drain_c``
        - fF
      * - MCA drain (2400/0.2, junction 400, overlap 924)
        - 1322
        - MSC1 to 4 drains (4 x 400/2: junction 67, overlap 160, intrinsic 13 each)
        - 963
      * - MSA1 to 4 drains (4 x 100/4: junction 20, overlap 43, intrinsic 31 each)
        - 376
        - MCC drain (1200/0.2, junction 208, overlap 480)
        - 688
      * - MTA gate (timing copy)
        - 143
        - MTC gate (timing copy)
        - 420
      * - MDA diode
        - 122
        - MDC diode
        - 366
      * - wire estimate CWDA
        - 50
        - wire estimate CWDC
        - 50
      * - MEA gate (energy copy)
        - 2
        - MEC gate (energy copy)
        - 5
      * - sum of the above
        - 2015
        - sum of the above
        - 2492
      * - AC admittance at 100 MHz
        - 2009
        - AC admittance at 100 MHz
        - 2852

   On ``drain_a`` the common gate's drain is two thirds of the node; on ``drain_c`` the subtraction sources and the common gate are 58 %, and 360 fF is not accounted for by the device list. The diode carries only I_s (about 100 uA), so the node conductance is 3.0 to 3.7 mS at every corner.

   The load nodes carry 375 to 407 fF: 135 fF of wire estimates (CWTA/CWTC 100 fF, the channel's 15 fF, the comparator's 20 fF), the comparator's input transistor (about 70 fF with its Miller part), the cancel cascode's drain (MXKA 60 fF, MXKC 25 fF), the copy cascode's drain (MKTA 25 fF, MKTC 57 fF), the DAC switches (about 15 fF) and the load resistor.

Where the walk can come from
   Each lever was tried at tt against the walk (trig, with the bench's own trim search) and the load-crossing spread, with the SNR bench beside it. The ideal ones are in ``benches/blocks/walk_levers.spice``. Comparisons must use the trim search: with the code held at 31, a change that shifts the quiet residue by one or two LSB moves the effective threshold by 0.13 V_pe per LSB and the walk by about 10 ps per LSB, which first made the wider common gates with the smaller comparator pair look 20 ps better than they are.

   .. list-table::
      :header-rows: 1

      * - Change at tt
        - walk (ps)
        - crossing spread (ps)
        - SNR (dB)
      * - Schematic as it is
        - 173.9
        - 177.1
        - 21.00
      * - Lever 1: PMOS and NMOS cascodes between the common gates and the mirror nodes (1200/0.13, 600/0.13, ideal gate levels; code held at 31)
        - 169.5
        - 167.7
        - 20.26
      * - Lever 1, sensitivity: 0.7 pF added on each mirror node (code 31)
        - 179.4
        - 183.2
        - (rings in the SNR bench)
      * - Lever 2: ideal zero in each timing copy, tau 1 ns (pole 0.5 ns)
        - 138.0
        - 137.7
        - 18.52
      * - Lever 2: ideal zero, tau 2 ns
        - 108.0
        - 103.6
        - 14.63
      * - Lever 2: ideal zero, tau 5 ns / 10 ns
        - 75.9 / 70.3
        - 68.4 / 63.5
        - 7.39 / 5.76
      * - Lever 2 as capacitors: 0.1 pF from ``drain_c`` to ``tim_a`` and from ``drain_a`` to ``tim_c`` (code 31)
        - 182.3
        - 186.5
        - 21.33
      * - Lever 3: common gates twice as wide (MCA 4800, MCC 2400; code 30)
        - 174.1
        - 181.4
        - 21.29
      * - Lever 3 and a smaller comparator pair (MCA 4800, MCC 3600, pair 8/0.5; code 29)
        - 175.1
        - 177.0
        - 21.01
      * - Load node: comparator pair 8/0.5 instead of 16/0.6 (code 31)
        - 169.9
        - 170.7
        - 20.66
      * - Load node, sensitivity: 0.2 pF less on each load (ideal, code 31)
        - 148.3
        - 148.6
        - 19.16

   Every lever that shortens the walk widens the noise bandwidth by as much: the trade is 12 to 15 ps of walk per dB of SNR, whether the bandwidth comes from the loads, the comparator or a zero. Half of the noise power at the comparator input lies above 20 MHz (the common gates' channel noise through the SiPM loop, the mirror, subtraction and cancel sources, all white there), so a zero placed after the input boosts it with the signal's onset. The mirror pole matters less than planned: 36 % more capacitance on both mirror nodes costs 5.5 ps, and cascoding the common gates (which would also need about 0.2 V that ss_hot does not have between ``anode`` and ``drain_a``) gives 4 to 9 ps for 0.7 dB. Twice as wide common gates lower Zin at 5.5 MHz only from 31.6 / 35.4 to 30.6 / 34.4 ohm, because at signal frequencies Zin is 1/gm plus the drain load seen through the short channel's small intrinsic gain (the diode at I_s is 300 to 400 ohm, gm r_o of an L = 0.2 um device about 12), and their drain capacitance slows the mirror poles to 168 and 149 MHz, so the crossing spread grows. The cascodes of lever 1 raise that intrinsic gain: they gave 11 % more V_pe, but more noise still.

   With 0.77 dB of SNR margin at ff_cold the trade buys about 10 ps; 125 ps at every corner (−60 ps at ss_hot) needs about 4 dB more signal over noise first. The candidates for it are the low-frequency noise of the bias (17 % of the power at tt, below 1 MHz: the kT/C of the four 196 pF gate filters and the reference mirror), the anode copy's gain (0.72 against the cathode's 0.90: the subtraction sources MSA sit 49 to 60 mV from triode and take 14 % of the signal, and the 1:1 mirror at L = 0.25 um copies 0.84 because the diode's drain moves while the copy's is held by its cascode), and the common gates' noise at high frequency.

Faster booster loop
   The booster loops were made four times faster for a lower Zin at signal frequencies by cutting their 96 pF capacitors to 24 pF (``signoff sim signoff/hesper_trim.toml walk snr zin --corner tt`` on an edited netlist). Zin at 1 MHz fell to 10.0 and 8.7 ohm, but the walk rose to 180.2 ps and the SNR fell to 19.2 dB. It was not kept.

The comparator pair and Zin at tt
   The comparator pair 8/0.5 gives 3.4 to 4.5 ps at every corner (169.9, 181.3, 167.9, 154.5 ps) for 0.3 to 0.4 dB (20.41 dB at ff_cold), but the zin bench then reads 1011 ohm at the anode at tt. It was not kept. The cause is the one behind the anode's 39 ohm at tt: the zin bench runs at code 32 with the threshold current off, where at tt the comparator happens to sit within 0.3 mV of its balance. Linearised there, its second stage and logic gates change their supply current steeply with the input, that current through the bench's 0.2 ohm supply resistance moves ``vdd`` by 20 V per ampere into the anode, and the anode, held at ``vdd`` minus the booster's V_SG, follows ``vdd``. With the threshold current on, the anode reads 23.8 ohm at tt, and with the supply resistance at 1 uohm 24.2 ohm (the old stand-in loads gave 24.2 ohm). At ss_hot the comparator is 23 mV off balance and saturated, so its reading (33.3 ohm) is the front end's own. The smaller pair moves the balance closer at tt and the reading to 1011 ohm. The zin bench now measures with the threshold current on, as the SNR bench does. The same path is real wherever the comparator balances, that is during the start-up search, and it is worth a separate supply for the comparator's logic.

Noise split
   The SNR bench now prints the noise at the comparator input by where it enters, from the per-device totals of ``.noise`` (uV rms, schematic as it is):

   .. list-table::
      :header-rows: 1

      * - Part
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - input stage (``noise_input_uv``)
        - 1360
        - 1266
        - 1232
        - 1383
      * - splitter (``noise_splitter_uv``)
        - 755
        - 803
        - 745
        - 712
      * - bias (``noise_bias_uv``)
        - 743
        - 723
        - 745
        - 735
      * - SiPM resistors (``noise_sipm_uv``)
        - 396
        - 354
        - 361
        - 416
      * - DAC (``noise_dac_uv``)
        - 165
        - 170
        - 136
        - 156
      * - comparator loads and preamplifier (``noise_comparator_uv``)
        - 160
        - 176
        - 143
        - 150
      * - energy path and bench (``noise_rest_uv``)
        - 51
        - 44
        - 45
        - 54
      * - total (``noise_uv``)
        - 1773
        - 1696
        - 1664
        - 1777

   The parts add to 0.4 to 1.4 % more than the total. At tt the common gates alone give 23 % of the power (MCA 17 %, MCC 6.5 %), the subtraction sources 15 %, the boosters and their loads 11 %, and the bias 17 %, nearly all of it below 1 MHz.

Systematic quiet residue
   ``tim_c - tim_a`` at the quiet operating point, code 32, threshold current off, over V_pe at the same corner (``benches/blocks/timing_headroom.spice``): tt −0.02 (−0.32 mV over 19.5 mV), ss_hot +1.21 (22.9 mV over 18.8 mV), ss_cold +1.74 (34.9 mV over 20.1 mV), ff_cold −0.84 (−16.3 mV over 19.4 mV) photoelectrons. ss_hot and ss_cold lie outside the target of ±0.9; nothing in this round changed the cancel and subtraction sources.

Headroom of the front end
   V_DS − V_dsat (PSP's vdss) from ``benches/blocks/timing_headroom.spice``, quiet / least over a 250 pC pulse, in mV:

   .. code-block:: text

      device  tt          ss_hot      ss_cold     ff_cold
      MIA1     219 / 150   211 / 119   267 / 169   199 / 138
      MSA1      60 /  60    49 /  49   159 / 159    47 /  47
      MCA      290 /  67   125 / -95    70 /-111   479 / 264
      MLA       82 /  74  -103 /-108  -123 /-127   285 / 276
      MIC1      40 / -20    23 / -47   123 /  55    34 / -18
      MSC1     173 / 173   173 / 173   256 / 256   152 / 152
      MCC      361 / 108   197 / -58   131 / -90   545 / 300
      MLC      289 / 277   102 /  92    38 /  28   485 / 470
      MKTA     126 /-324    27 /-338    35 /-353   218 /-302
      MXKA      16 /  16   -29 / -29   -42 / -42   105 / 105
      MKTC      90 /-390     7 /-398   -40 /-416   194 /-369
      MXKC     114 / 114    38 /  38    70 /  70   188 / 188
      MKEA     292 / 147   130 / -18    80 / -55   476 / 339
      MKEC    -120 /-196  -152 /-251  -147 /-255   -81 /-124

   Below 50 mV quiet: MSA (47 to 49 mV at ss_hot and ff_cold), MIC (23 to 40 mV), the anode booster load MLA at ss (in triode), the cancel cascode MXKA and the copy cascode MKTC at ss, and the cathode energy cascode MKEC at every corner. In a 250 pC pulse the common gates MCA and MCC leave saturation at the ss corners, and the timing copies with their cascodes go deep into triode at every corner, as the load node runs into the rail. The stack from ``vdd`` through the cancel source, both cascodes and the copy needs about 1.18 V at ss_hot against 1.08 V, so the copy cascodes cannot all be saturated there as drawn.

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
   At ss_cold the channel's first operating point failed ("timestep too small", singular-matrix warnings at the bias block's V_ref divider), and so did 2 of the 30 threshold-bench samples at tt and 6 of the first 10 at ss_cold. Two causes were found. The logic's outputs were unknown at time zero, so the bridges held ``int_rst`` low and ``vg`` had no DC path, with the OTA open-loop. The bench wrappers now present the logic's reset levels until the first clock edge. The remaining failures were gmin and source stepping wandering off to tens of volts. A shunt of 1e12 ohm from every node to ground (``rshunt``, 1 pA per volt) is set for every bench.

Threshold bench stopping at ss_cold
   With the shunts, 22 of the 30 ss_cold samples of the first threshold bench still gave no figure. Most stopped in the DC sweeps of the trip, which ran with hysteresis on, so the transfer folded at the jump and the sweep could not pass it. The hysteresis current only flows while ``trig`` is high, so it cannot move the rising trip, and the trips are now swept with hysteresis off. ``benches/blocks/threshold_hysteresis.spice`` shows it once on nominal devices at tt (``signoff sim benches/blocks/blocks.toml threshold_hysteresis --corner tt --samples 0``): the trimmed trip is 1.1994 uA on operating points with hysteresis off and 8.4 nA (0.005 V_pe) lower on a 20 nA/us ramp with hysteresis on.

Trim search across codes
   A DC sweep of the trim code (``dc vcode 0 63 1``) lost convergence wherever several DAC switches turned over at once. At ss_cold sample 5 it stopped at code 33 ("trouble with node vdd"), while an operating point from scratch at the same code converged, and the search then read a truncated vector and reported code 63. The search now takes one operating point for each of its six trial codes. The comparator and DAC alone converge in 42 Newton iterations, but every operating point of the whole channel needs dynamic gmin stepping (about 680 iterations at 3.6 ms, 2.5 s), because the bias block and the input stage together do not converge from zero in 1,000 plain Newton iterations, while each converges alone (the bias block without gmin stepping, the input stage with ideal gate voltages in 10 iterations). With hysteresis off and the search on operating points, all 30 ss_cold samples give a figure (``signoff sim signoff/hesper_trim.toml threshold --corner ss_cold``, 436 s on 3 cores). Sample 29 reads -6.7 V_pe untrimmed with its loads 60 to 130 mV apart at every code, so its trimmed threshold is -2.5 V_pe. That is a headroom failure of the front end, not of the bench.

Threshold bench run time
   Each threshold sample took about 140 s in the first bench and 60 s with the search on operating points. Its cost is now 11 operating points (2.5 s each at tt) and about 360 DC points (25 ms each). The untrimmed trip comes first, swept from -20 to 20 uA in 0.5 uA steps and then across one coarse step in 10 nA steps, and the DC transimpedance is read from the coarse sweep. The photoelectron arrives 20 ns into the transient, so the operating points do not see it and no ``reset`` (2.6 s of parsing) is needed. A sample takes 33 s at tt and 44 s at ss_cold.

Threshold bench cost per operating point
   On the merged extracted core at tt one threshold sample takes about 32 s, and 26 s of it go to eleven operating points solved from scratch (two for each trip sweep, one before the transient, six in the trim search), each about 700 Newton iterations of gmin stepping. Two cheaper searches were tried on six samples and dropped. One DC sweep of the code from 0 to 63 at 0.25 steps, with the bits ramped between whole codes, gave the same codes but took 44,500 iterations (150 s). A trip found in three sweeps (1 uA, 0.1 uA, 5 nA steps) gave the same trips within 0.002 photoelectron but added an operating point, which cost more than the 80 sweep points it saved. ``option noopiter`` saves 14 % of the iterations of an operating point. It was set in the threshold bench for a while and taken out again (see Threshold sweep without an operating point).

Second operating point
   Source stepping (``option gminsteps=0``) lands the front end in another DC solution at tt, with ``tim_c`` at 0.10 V and ``tim_a`` at 0.61 V, where gmin stepping gives 0.50 and 0.53 V. Every bench reaches the intended point through gmin stepping, and the channel's transient starts there. The second solution was not traced further. The ``startup`` bench shows that the front end passes through it during a power-up ramp and leaves it near 0.55 V (see Power-up).

CPU budget of a CI run
   CI must finish in 30 minutes on 8 cores, and ``signoff run`` keeps every core busy with one ngspice run each (the model bench runs five at once). The table gives each bench's budget and what it took in the CI run of ddb8765 (fresh clone, empty HOME, 25 min 14 s in all), read from the file times of its spec folder: a run's wall time with eight runs side by side, which is about what it costs in CPU. The channel's spec check took 20.1 minutes, the planted faults 3.8 minutes after it, and the netlists, layout, short tests and the core's own sign-off, which runs beside the channel's, about a minute before it.

   ============ ===== ============ ============= ==============
   Bench        Runs  Budget, min  CPU used, min Longest run, s
   ============ ===== ============ ============= ==============
   threshold    120   60           53.0          59
   calibration  20    50           45.5          257
   model        4     16           13.3          244
   walk         4     14           12.1          193
   headroom     124   12           10.8          20
   channel      4     10           8.3           128
   startup      4     5            3.8           60
   flow         1     5            3.6           215
   snr          4     4            2.8           43
   loops        4     2            1.3           22
   logic        1     2            0.8           51
   zin          4     1            0.7           13
   power_blocks 4     1            0.3           5
   ota_loop     4     1            0.1           3
   ============ ===== ============ ============= ==============

Calibration samples stalled by an unknown trig
   After the energy copies changed, the core's device list changed too, so every mismatch sample of the CI run is a different draw. The first CI run on it gave no figure for ``calibration`` at ff_cold sample 2 and ss_cold sample 2. At ff_cold sample 2 the search reached code 46, where the comparator sits at its trip with hysteresis off and ``trig`` chatters at levels between 0.36 and 1.0 V. The bridge into the logic read that band (0.3 to 0.7 VDD) as unknown, the unknown entered the vote's counters through the synchroniser, and the vote never ended, so the code stayed at 46 for microseconds and ``sweep_done`` never rose (a run 12 us long stalled the same way, and took 10 minutes). A real synchroniser settles to one level, so the bridge now switches at half the supply with no band.

   At ss_cold sample 2 the co-simulated transient never starts. Its operating point fails in gmin and source stepping and is found only by ngspice's transient fallback, and the fallback repeats until the run is aborted. The ``threshold`` and ``headroom`` benches solve the same sample without a fallback. More iterations with 100 gmin and source steps, Gear integration, no initial condition on the coupling and the single-level bridge each left it failing, and the cause was not found.

Calibration's first operating point before the logic runs
   The cause of the ss_cold sample 2 failure above: ngspice solves the first operating point of a co-simulated transient before Icarus has run, while every bridge input still reads low, so the channel saw code 0 with the comparator and the integrator out of reset, and the bench wrappers' reset levels came only at the next pass. Solved alone with fixed control levels (``op``, the sample's netlist from the CI run of 3574105), that state fails gmin and source stepping at this sample and took 110 s to fail the transient fallback too, while the reset levels (code 32, ``cmp_rst`` and ``int_rst`` high) converge in 3 s, as do code 0, ``cmp_rst`` low or ``int_rst`` low each alone. Every later pass started from the fallback's state, failed in the same way, and the passes ran out after 27 alternations and 735 s. Holding the unknown outputs at other levels (``out_undef`` of 0 and of the reset levels) changed nothing, which is how the first pass was found to read every input low. The wrappers now send the three outputs that are high in reset (``trim[5]``, ``cmp_rst``, ``int_rst``) inverted, and their bridges in ``calibration`` and ``channel`` invert them back, so the first operating point is the reset state, which is what the flip-flops' asynchronous reset holds on silicon. Sample 2 then converged at its first pass and calibrated to code 38 with 0 LSB of error, the code the ``threshold`` bench's search gives the same sample. With the new wrappers all 20 samples of ``signoff sim signoff/hesper_trim.toml calibration`` (four corners, extracted core) land within 1 LSB of the sweep (0 to 1 LSB), and the channel bench at tt gives its two events, code 33 and 7.72 mW as before.

Model bench run time
   A planted fault is run with two workers, so the ``model`` bench under ``feedback_cap_one_unit`` ran its four corners two at a time, 9.2 minutes at the end of a CI run that took 33 min 11 s. The bench now runs its start-up search on operating points first and then the timing, crossing and two energy runs side by side, which takes a corner from about 4.6 to about 3 minutes of wall time with the same figures (tt and ff_cold checked). The benches are also listed longest first in ``signoff/hesper_trim.toml``, the two configurations are signed off side by side, and the threshold bench's fine sweep across the trip takes 20 nA steps instead of 10 nA (4 tt samples moved by 0.003 photoelectron or less). The second CI run on these circuits took 30 min 16 s, in which the power-up bench stopped at ss_cold with "timestep too small" at the cathode side's snap near 0.55 V, on the redrawn core. A 1 nF supply decoupling capacitor on the chip beside the channel, which the power-up bench now has because only there does the supply move, took it through at all four corners (0.15 to 0.62 mV).

CI runs at the end of this round
   The CI run of the circuits as they stand (commit c5c2418, fresh clone, empty HOME) passed in 32 min 24 s, over the 30-minute aim: ``signoff/core.toml`` SIGNOFF PASS and ``signoff/hesper_trim.toml`` SIGNOFF OPEN. A following commit that started the model's comparator fit beside its other runs, put the threshold trips on 1 uA and 40 nA steps and signed off the configurations one after the other again took as long, and its channel run ended SIGNOFF FAIL because the power-up bench stopped at ss_cold with "timestep too small" near 50 us, which the same deck had passed in the runs before it. That commit was reverted, so the circuits and benches are those of c5c2418. Why the power-up run at ss_cold differs between runs of the same deck was not found, and the CI time is still to be cut: the threshold (64 CPU minutes), calibration (42) and model benches, and the model bench again under its planted fault at two workers, are most of it.

CI time, second round
   The CI run of c5c2418 took 35 min 28 s on the machine that judged it. In the run of 3574105 (its spec folder read with file times) every bench but one had finished 23 minutes into the channel's sign-off, and the last 2.7 minutes were the calibration run at ss_cold sample 2 alone (735 s, see Calibration's first operating point before the logic runs). The planted faults then took 5 minutes, nearly all of it the model bench at four corners under ``feedback_cap_one_unit``. What was changed, each checked on the run named:

   - Walk at ff_cold took 722 s against 161 to 184 s at the other corners. One charge's 30 ns transient (ff_cold, code 36) took 41,940 Newton iterations for 4,056 time points, ten a point, which is the transient's iteration limit, from the first quiet nanoseconds on. Holding nodes near 0 V to 10 uV instead of 1 uV (``vntol=1e-5``) took it to 6,866 iterations and 32 s from 115 s, with the trig and load delays within 0.03 ps; ``abstol=1e-10`` did the same, ``reltol=1e-3`` and ``chgtol`` did not. The walk bench now sets ``vntol=1e-5``; signals there are millivolts. At ff_cold ``calibration`` is slower too (176 s a sample against 103 at tt), but ``vntol`` left one of its samples at 2 min 34 s against 2 min 37 s, so it is not set there.
   - The threshold bench set ``option noopiter`` (since taken out again, see Threshold sweep without an operating point): one tt sample took 26.7 s instead of 32.7 s with the same figures, and ss_cold sample 2 32 s instead of 35 s with the trimmed threshold moved by 2e-6 photoelectron. The untrimmed trip, which is only reported, now comes from the 0.5 uA sweep alone (within one step, about 0.3 photoelectron, against its sigma of about 1.5), which saves an operating point and 51 sweep points. ``signoff sim signoff/hesper_trim.toml threshold --corner tt -j 8`` then took 23 s a sample with eight runs at once, and gave a trimmed sigma of 0.0675 and an untrimmed sigma of 1.43 photoelectron.
   - The model bench ran its comparator ramps and hysteresis run after the DAC, trip and transfer run, 141 s at tt in the CI run; the ramps and hysteresis are now a run of their own beside the DAC, trip and transfer run and the crossing and energy runs, and ``signoff sim signoff/hesper_trim.toml model --corner tt`` took 107 s (energy_inl 0.634 %, crossing_error 28.8 ps against 29.8 in the CI run of 3574105, on another build of the extracted netlist).
   - The model's comparator fit walked every row of every ramp for each trial area. It now keeps each ramp's running overdrive integral per exponent and finds the turn by bisection on it, with the same fitted values at tt and ss_cold (46 s to 13 s at tt, on the ramps of the 3574105 run). The fit runs at four corners in the channel's sign-off and again under the planted fault.
   - The power-up bench at ss_cold failed in one of the last three CI runs and passed in two on the same deck. Magic writes the extracted netlist's lines in a different order in each build (in two builds of the same ``core.tcl`` the first 370 lines, the wiring capacitors, come in another order and numbering), and the run depends on that order: on the netlist of the 3574105 run and three shuffles of its core's lines, the run at the default reltol stopped with "timestep too small" at the cathode's snap in one of four, and with ``vntol=1e-5`` in two of four, while at ``reltol=1e-4`` it passed in all nine orders tried (that netlist and eight shuffles), and at tt, ss_hot and ff_cold, at 61 s a run. The bench now sets ``reltol=1e-4``.

   The CI run of ddb8765 with these changes (fresh clone, empty HOME) took 25 min 14 s and ended SIGNOFF PASS on the core and SIGNOFF OPEN on the channel, with walk, headroom_quiet and headroom_pulse the only misses. In its threshold bench one trim-search operating point (ss_cold sample 13, trial code 21) still converged only through ngspice's transient fallback; the sample trims to 0.46 photoelectron, inside the spread of the others.

   A second CI run of the same circuits and benches (fcb1b53, whose only code change keys the model bench's block runs by name) took 28 min 22 s: every bench took 10 to 17 % longer (threshold 60.4 CPU minutes against 53.0, calibration 52.9 against 45.5), the spec check 23.3 minutes and the faults 4.1, with the same figures. No other job ran on the machine, so that is the spread between runs here. A machine 10 % slower than this one, as the one that judged c5c2418 was, would put such a run near 31 minutes. Two cheaper solver settings were tried on one threshold sample and dropped: larger or smaller gmin steps (``gminfactor`` 3 to 1000) each took longer, and at 3 the search landed on code 34 instead of 32; the KLU solver took 60 s against 22 s.

CI time with the rows at 70 C
   The rows on fast silicon at 70 C add 60 threshold samples, two channel runs and two SNR runs. The CI run of ad0e323 (fresh clone, empty HOME, 8 cores) took 18 min 29 s in all, with 15.3 minutes for the channel's spec check and 2.6 for its planted faults. Read from the run and log times of its spec folder as in the table above: ``threshold`` 180 runs and 46.5 CPU minutes (41 s at most), ``calibration`` 20 runs and 28.2 (152 s at most), ``walk`` 12.1, ``model`` 8.7, ``channel`` 6 runs and 7.7, ``headroom`` 7.1, ``snr`` 6 runs and 3.0, and under 2.5 minutes for each of the others. Every bench stays inside its budget. A run of the widened core takes less time than one of the narrow core did (threshold 53.0 CPU minutes for 120 runs and calibration 45.5 in the CI run of ddb8765), even with ``option noopiter`` out of the threshold bench; why was not looked into.

Trim range against the untrimmed spread
   With the references in four or more instances at L = 4 um, the untrimmed sigma is 1.6 to 1.8 photoelectrons (threshold bench, 28 to 30 samples at tt and ss_hot, a corner run before the node shunts were added), while the DAC's LSB of 0.13 V_pe was sized for a sigma of 1.3 and gives a range of about +-4.1 V_pe. In that run one sample at tt (untrimmed -4.4) and one at ss_hot (-5.8) lay beyond the range, and their trimmed thresholds of 1.23 and -1.65 photoelectrons made the sigma of the trimmed values 0.21 and 0.41, while the other samples trimmed to a sigma of about 0.04. The ``make test`` run gives the same picture at tt and ff_cold, and one ss_hot sample at -29 photoelectrons, which turned out to be a bench fault (see Photoelectron read from an unsettled transient). The LSB now follows the measured spread (see Trim DAC scale).

Calibration run stopped below its own crossing
   One CI run gave no figure for ss_cold sample 2 of ``calibration``, while an earlier run of the same circuits had given 0 LSB. The run stopped once ``sweep_done`` passed 0.5 V, but ``done_at`` is read where it crosses v(half), 0.54 V at 1.08 V, so a stop between the two left nothing to find. The run now stops at 0.95 V, above every half-supply level. Why the step landed differently in the two runs of the same deck was not found.

Start-up with the couplings charging
   ``make robustness`` runs ``calibration`` at tt on the schematics with the cathode coupling short of its settled charge at reset release. With the SiPM bias just switched on (2.75 mA into the cathode pin at release) the search lands on code 31, 32 codes away from an exhaustive sweep made right after it, so the code means nothing. Six milliseconds after a 30 V switch-on (7.4 uA left) the search and the sweep agree, but the code is 49 against 31 with the couplings settled. That is 18 codes, about 2.3 V_pe towards firing once the current has decayed, against a 0.5 V_pe threshold. Reset release must therefore wait at least 12 ms after the SiPM bias reaches its final value, which leaves under 0.02 V_pe from 60 V, and the README says so.

Threshold sweep without an operating point
   On the core with the widened NMOS sources, ``threshold`` at ss_cold sample 27 gave no figure: the first point of its coarse sweep (-20 uA at code 32) failed dynamic and true gmin stepping, source stepping and the transient fallback. An ``op`` at the same test current converged, and so did the sweep itself once ``option noopiter`` was taken out, because the direct Newton attempt then leaves gmin stepping a starting point from which it completes. The option is out of the threshold bench. All 30 ss_cold samples then give a figure, and one of them (sample 6) still reaches the operating point of its fine trip sweep only through the transient fallback, as ss_cold sample 13 did in its trim search on the narrower sources.

Figure line split by a solver note
   On the same core the ``model`` bench stopped at ss_cold with "0 values of quiet_next". ngspice writes its figures to a buffered stdout and its notes to an unbuffered stderr, and both went into one log, so "Note: Starting dynamic gmin stepping" from the next operating point landed between ``quiet_next =`` and its value. ``model/model_run.py`` now writes stderr to a file of its own (``NAME.err``), and ``tests/test_model_run.py`` checks it with a stand-in ngspice that writes a note in mid-line.

Headroom pulse run stopped by the extraction's order
   In the fresh-clone CI run of 9e7f415 the ``headroom`` bench's pulse run at ss_cold stopped 2.8 ps after its start with "timestep too small" (at ``e.xbias_xmprc.eb#branch``), and signoff gave the ``headroom_pulse`` and ``branch_current`` rows no value, while the same circuits had passed in three earlier CI runs. The cause is the one the power-up bench met (CI time, second round): Magic writes the extracted core's lines in another order and numbers its unnamed nets differently in each build. The deck still printed figures from the 22 points it had. In 16 random orders of the core's element lines the run stopped once (at ``l.xsipm.la#branch``), and ``itl4=100`` did not help. With gear integration none of the 25 orders tried stopped, the figures at ss_cold agree with the trapezoidal ones to 0.01 mV and 0.01 uA, and at the four corners they match those of the CI run of 396d565 to the four digits it gives (-110.8, -117.8, -119.6 and -101.6 mV). The pulse run now uses gear, as the power-up bench does and the model's energy runs do on a retry, and the deck prints no pulse figure when the run ends before 80 ns. The walk, snr and channel transients keep the trapezoidal rule; signoff fails any run that stops.

Headroom and trim
-----------------

Reading V_dsat from node voltages
   The kit's MOS symbols are subcircuits around one PSP instance, so an operating-point value of ``xinput.xmic1`` reads as ``@n.xdut.xinput.xmic1.nsg13_lv_nmos[vdss]`` (also ``vds``, ``ids`` and ``sdint``, with PMOS values in NMOS sign). Under ``signoff sim`` this works while the front end is schematics, because their device names are kept. Once input_stage, splitter and comparator are extracted as ``core``, the devices are renumbered and such probes find nothing. The ``headroom`` bench therefore reads every device from node voltages. A nominal replica of each device group (``mm_ok=0``) sits on sensing sources that copy the voltages of its terminals, and V_dsat, V_DS and current are read from the replica. On nominal devices the replica and the device agree to the microvolt (``xsplit.xmkec`` at tt, -119.914 mV both ways). In a mismatch sample the replica misses the device's own threshold shift, which is under 0.5 mV for the mA sources and up to 8 mV for the 1 um energy copies. The replicas must follow the sizes in the schematics. Whether the sensed inner nets keep their schematic names after extraction, as ``v()`` probes do, was not tried, because the core is not drawn yet.

   Two traps of the control language cost a run each. ``reset`` drops a ``save`` list, so the probes are saved after it, and a variable inside a device path must be written ``{$dev}``.

Headroom at 1.08 V
   The ``headroom`` bench misses both of its V_dsat rows at every corner. The table gives the least V_DS - V_dsat in mV of every group that falls under 50 mV somewhere, with the input quiet at mid code on nominal devices, and in brackets the worst of 30 mismatch samples (``headroom``, four corners, 30 samples, new DAC). Through a 250 pC pulse ``xsplit.xmkec`` is worst again (-124 to -255 mV), and the common gates ``xmca`` and ``xmcc`` also leave saturation at the ss corners (-111 and -90 mV at ss_cold). The least branch current through the pulse is 97 uA, in the anode mirror diode at ss_hot.

   ================ =========================== ============ ============ ============ ============
   Group            Role                        tt           ss_hot       ss_cold      ff_cold
   ================ =========================== ============ ============ ============ ============
   ``xsplit.xmkec`` cathode energy cascode      -120 (-123)  -152 (-154)  -147 (-149)  -81 (-86)
   ``xinput.xmla``  anode booster load          82 (77)      -103 (-107)  -123 (-127)  285 (280)
   ``xbias.xmpkca`` copy cascode, anode chain   107 (101)    -50 (-53)    -20 (-23)    291 (285)
   ``xbias.xmnkcc`` copy cascode, cathode chain 154 (144)    -17 (-26)    -37 (-46)    339 (329)
   ``xsplit.xmkta`` anode timing cascode        73 (25)      -28 (-67)    -23 (-80)    172 (122)
   ``xbias.xmpka``  reference cascode, anode    -7 (-13)     23 (18)      55 (50)      -17 (-23)
   ``xsplit.xmxkc`` cathode cancel cascode      69 (5)       -11 (-75)    19 (-48)     150 (84)
   ``xsplit.xmktc`` cathode timing cascode      136 (96)     58 (14)      11 (-41)     233 (193)
   ``xbias.xmnka``  reference cascode, anode    37 (30)      47 (40)      12 (5)       37 (30)
   ``xsplit.xmxka`` anode cancel cascode        69 (-9)      27 (-48)     16 (-78)     152 (73)
   ``xinput.xmic``  cathode bias source         40 (38)      23 (21)      123 (121)    34 (33)
   ``xsplit.xmxc``  cathode cancel source       49 (41)      25 (15)      124 (113)    48 (39)
   ``xbias.xmnkc``  reference cascode, cathode  43 (30)      56 (43)      25 (13)      41 (27)
   ``xbias.xmncc``  copy, cathode chain         59 (48)      29 (18)      122 (112)    63 (52)
   ``xbias.xmnrc``  reference, cathode          50 (39)      35 (24)      128 (117)    44 (33)
   ``xinput.xmlc``  cathode booster load        289 (281)    102 (95)     38 (31)      485 (477)
   ``xbias.xmpkc``  reference cascode, cathode  48 (41)      62 (56)      66 (60)      39 (33)
   ``xbias.xmnra``  reference, anode            53 (48)      40 (35)      139 (134)    44 (39)
   ``xinput.xmsa``  anode subtraction source    60 (55)      49 (45)      159 (155)    47 (43)
   ================ =========================== ============ ============ ============ ============

   The cathode energy cascode ``xmkec`` shares ``vk_pc`` with the timing copy but drives ``ener``, which the integrator holds at V_ref = 0.65 VDD, so it is a closed switch with 3 to 28 mV across it. Because ``ener`` is held, the cascode buys nothing, and without it the copy ``xmec`` keeps 0.27 V of margin at ss_cold. The anode booster load ``xmla`` is biased from ``gate_na`` with a V_dsat of 0.24 V, while its drain ``cg_a`` must sit one PMOS threshold below the anode, at 0.11 V at ss_cold. The NMOS sources at the cathode side and in the references carry a gate overdrive of about 0.3 V at L = 4 um into nodes at 0.30 to 0.42 V. The low-voltage cascodes of the reference branches get V_GS - V_DS of their reference, 0.13 to 0.19 V, against a V_dsat of 0.12 to 0.15 V. For an NMOS source and its reference cascode the two margins add up to about V_T of the source less V_dsat of the cascode, 0.04 V at tt, so both cannot reach 50 mV with these sg13_lv devices. At ss_cold the PMOS cascode lines ``vk_pa`` and ``vk_pc`` fall to 58 and 87 mV, so the bias block no longer sets them.

Timing loads with no room for both cascodes
   The NMOS timing copy of the anode keeps its cascoded node at the level of its diode (``drain_a``), and the PMOS timing copy of the cathode keeps its node at ``drain_c``, so that both copies match their diodes. Both loads sit at one level, because the comparator compares them. At ss_cold the NMOS cascode then needs the loads above 0.416 + 0.120 + 0.05 = 0.59 V, while the PMOS cascode needs them below 0.623 - 0.133 - 0.05 = 0.44 V. The window stays shut whenever V_GS of the NMOS diode, V_SG of the PMOS diode, both cascode V_dsat and 100 mV add up to more than VDD, here 1.23 V against 1.08 V. Moving the cascoded node off the diode level does not help, because at L = 0.25 um in weak inversion the copy moves 2.3 % for 18 mV of V_DS (ratio 0.977 on nominal devices at ss_cold). The fix needs another topology in the timing path. One is to fold the cathode copy through one more NMOS mirror, so that every timing sink is an NMOS at one load and the pull-ups are long uncascoded PMOS cancel sources, which opens a window of 0.59 to 0.83 V at ss_cold. That adds a mirror pole in the cathode path, so it belongs with the walk work.

Energy copies through 250 pC
   The model's block runs on the extracted core gave an energy INL of 0.97 / 1.43 / 0.93 / 0.81 % of full scale at tt / ss_hot / ss_cold / ff_cold, against 1 %, with ``vint`` falling by 1.37 mV/pC at 10 pC and by 1.26 mV/pC at 250 pC at ss_hot. The devices that carry the energy copies through the 250 pC peak (45 uA) were the ones that left saturation in the ``headroom`` pulse run: the cathode copy's cascode ``xmkec`` (-250 mV at ss_hot), the anode flip mirror ``xmga`` (-52 mV) and its cascode ``xmkea`` (-18 mV). ``xmkec`` was removed, so ``xmec`` drives ``ener`` directly, and the flip mirror ``xmfa``/``xmga`` (10 to 40 um) and ``xmkea`` (4 to 16 um) were widened. On the schematics, with six charges from 10 to 250 pC (operating-point deck on nominal devices, not committed), the INL went from 0.85 / 1.26 / 0.82 / 0.72 % to 0.34 / 0.84 / 0.61 / 0.46 %. On the extracted core the ``headroom`` bench then reads -7 / -103 / -123 / -17 mV quiet and -21 / -115 / -134 / -27 mV through 250 pC (nominal devices, four corners), against -120 / -152 / -147 / -81 and -199 / -253 / -256 / -127 mV before. The core was redrawn from the size tables (62 devices after the finger merge), and ``signoff run signoff/core.toml`` passes DRC, LVS and ``core_zin``.

Low-voltage cascoded mirror diodes (fourth headroom attempt)
   Tried on an edited copy of the schematic netlists, operating points of the channel on nominal devices at the four corners (quiet, code 32), not drawn and not committed. Each mirror diode got an input cascode the size of its copy's cascode (``xmkda`` 40/0.25 um on ``vk_na``, ``xmkdc`` 100/0.25 um on ``vk_pc``) with the diode's gate on the input node, so that the diode and its timing and energy copies share one low drain level. The bias made the two lines from a cascode diode over a device with its gate on the line (NMOS 1/1 um, PMOS 2/1 um), and kept its own diode-stack lines for its reference cascodes. ``xsplit.xmkec`` was removed, with ``xmec`` driving ``ener``.

   The copies' drains then sit at 0.15 to 0.18 V and at ``vdd`` - 0.25 V, and the timing cascodes ``xmkta`` and ``xmktc`` went from -4 / -10 mV (ss_hot / ss_cold) to 180 / 176 mV and more at every corner. The copies themselves keep 35 to 50 mV and the PMOS input cascode 8 / 5 / 118 / -14 mV (tt / ss_hot / ss_cold / ff_cold), which the two line generators can share out to about 55 to 65 mV each, since the diode's V_GS (0.32 to 0.43 V) holds both. Removing ``xmkec`` alone takes ``xmec`` from -105 to -79 mV through 250 pC at ss_hot.

   The cancel cascodes then bind. ``xmxka`` needs ``tim_a`` below its source, which copies the anode's level (V_DD - V_SG of the booster), by V_dsat + 50 mV, and ``xmxkc`` needs ``tim_c`` above the cathode's level (V_GS of the booster) by as much, with both loads at one level. That asks for the anode 0.35 to 0.4 V above the cathode, while at ss_hot they are 0.29 V apart and at ss_cold 0.22 V (``xmxka`` -10 / -23 mV, ``xmxkc`` 18 mV at ss_hot). The cathode cannot go lower, because its NMOS source ``xmic`` keeps only 23 mV at ss_hot, and the anode can rise only by the booster's V_SG above a PMOS threshold (0.42 V at ss_cold), about 50 mV. Without the cancel cascodes the cancel sources drive the loads from drain levels that move with the supply, and the quiet load difference (``tim_a`` - ``tim_c``, code 32, threshold current off) became +46 / +12 / -6 / +73 mV, about +2.4 / +0.6 / -0.3 / +3.8 photoelectrons, against +5 / -17 / -29 / +21 mV with them: a spread of 4.1 photoelectrons over the corners against the 0.5 sigma_u (about 0.7) of the plan, so that was not taken either.

   So with the anode held at V_DD - V_SG and the cathode at V_GS of their boosters, the cancel cascodes, the cathode's NMOS source and the booster loads cannot all keep 50 mV at 1.08 V on ss devices, Through 250 pC at ss_cold the diode's drain rises from 0.42 to 0.65 V while the anode rises only from 0.61 to 0.70 V, which leaves the common gate ``xmca`` 111 mV short of the row; the anode would have to sit about 0.16 V higher, which leaves the anode source ``xmia`` (169 mV through the pulse) with about 8 mV. Closing both rows needs another front end (a level-shifted booster input, or a timing path that does not subtract the bias at the loads), which changes the drawn core, the walk and the SNR together. The rows stay open with these figures.

Offset beyond the trim range
   Sample 29 read -7.03 photoelectrons untrimmed at ss_cold and -6.61 at ss_hot (threshold bench, previous DAC) and landed on code 0 at both. It is no gain collapse, because its I_pe (1.65 uA at ss_cold, 1.56 uA at ss_hot) is only 4 % below the median of its corner. At ss_cold the anode load carries a residue of +8.9 uA, against -0.55 uA on nominal devices. Half of it is I_s (+5.0 uA, from the common gate +3.2 uA and the subtraction sources -1.9 uA), and half is the 1:1 timing mirror, whose ratio is 1.020 against 0.977 nominal (+4.3 uA). The cathode load adds 4.2 uA of the same sign. The loads sit 134 mV apart at mid code, which pulls ``tim_a`` down to 0.473 V and puts ``xmkta`` 34 mV into triode. In the run made here the 160 fC transient of this sample finished normally.

   With mismatch in one block at a time, the quiet load offset over 30 samples at ss_hot is 1.09 V_pe from the bias reference branches, 0.99 V_pe from the two timing mirrors, 0.61 V_pe from the input stage and 0.02 V_pe each from the resistors and from the comparator with the DAC, against 1.78 V_pe with all of it. A smaller sigma_u has to come from the reference devices and the timing mirrors.

Photoelectron read from an unsettled transient
   The ss_hot sample at -29 photoelectrons is sample 16 of the threshold bench as it stood before the trips were taken with hysteresis off. Run again with that bench, it gives V_pe = -0.93 mV, I_pe = -0.080 uA, untrimmed -29.1 and trimmed -12.8 photoelectrons, while its trip points (2.34 and 1.02 uA) are ordinary. The load difference was still settling from the start of the transient and fell through the whole window, so its maximum after the onset came at 20.01 ns, below the level at 19 ns. The current bench gives the same sample +0.85 untrimmed and 0.62 trimmed.

   The current bench was not safe from it either. In ff_cold sample 1 it read V_pe = 36.7 mV against 19.1 to 19.6 mV in the other samples. A dump of that transient shows the loads flat until the onset and the comparator firing 40 ns after it, since the sample's untrimmed threshold is 0.52 V_pe, and the extracted coupling from its output then kicks the load difference by about 13 mV, which the peak measure took as signal. The extracted core at tt showed the same spike in the SNR bench, which read 25.1 dB instead of 21.3 dB. The photoelectron's peak is now read with the comparator held in reset (``cmp_rst`` high through its 500 ohm driver) in ``threshold``, ``walk`` and ``snr``, and the same ff_cold samples give 19.1 to 19.6 mV and trimmed thresholds of 0.59 to 0.66 V_pe. Note that a channel that fires kicks its own loads by about 0.7 V_pe, after the edge.

   A second cause showed in ss_cold sample 1 on the extracted core, with V_pe read as 120 mV. Its operating point agrees to 1 nV with one solved at a reltol of 1e-6, but the first 0.5 ns of the transient moved the anode by -0.8 mV and the cathode by +0.6 mV, and through the 100 nF couplings and the SiPM's 320 pF that swung the load difference by 145 mV, which took 80 ns to decay. A smaller first step, Gear integration and trtol did not change it. A transient at a reltol of 1e-4 starts flat and gives 19.69 mV, so the transients of ``threshold``, ``walk`` and ``snr`` now run at 1e-4. Subtracting a quiet run would correct the peak but not the ``trig`` edges of the walk.

Trim DAC scale
   Each DAC unit is the reference device widened by ``dac_scale``, a parameter of ``trim_dac``, while the reference and the threshold units keep the reference width. The LSB at ss_hot is 0.1355 V_pe times ``dac_scale``, so you set

   ``dac_scale = sigma_u / (8 * 0.1355)``

   where sigma_u is the largest untrimmed sigma of the threshold bench over the four corners, and then check the LSB with the ``dac_scale`` bench. The 30-sample corner run on the previous DAC, in which all 120 samples converged, gives sigma_u = 1.96 V_pe (ss_cold; 1.84 at ss_hot and ff_cold, 1.78 at tt), so ``dac_scale`` is 1.81 and the LSB 0.245 V_pe at ss_hot. The threshold units were lengthened from 24 to 26.1 um to centre the threshold current on 0.5 V_pe over the corners. The ``dac_scale`` bench gives these figures on nominal devices, each in the photoelectrons of its corner, with the previous DAC from the same deck for comparison.

   ========= ============= ============= ================ ================ ==================
   Corner    LSB           Threshold     Range down       Range up         LSB, previous DAC
   ========= ============= ============= ================ ================ ==================
   tt        0.225         0.488         7.21             6.97             0.128
   ss_hot    0.245         0.536         7.94             7.51             0.135
   ss_cold   0.226         0.488         7.41             6.82             0.122
   ff_cold   0.206         0.461         6.59             6.39             0.125
   ========= ============= ============= ================ ================ ==================

   The threshold current was 0.499 to 0.566 V_pe before. Note that the larger units draw 4.7 uA more from each load at mid code, which lowers both loads by about 60 mV (0.601 to 0.542 V at tt). That takes 60 mV from the NMOS timing cascodes and gives it to the PMOS ones.

   Random DNL of the DAC alone, in 30 samples with its outputs held at 0.6 V, is 0.019 LSB rms over all codes at ss_hot, with a sigma of 0.054 LSB and a worst of 0.22 LSB at the mid-scale step. The threshold current spreads by 1.7 % (sigma).

Trimmed-spread budget
   The budget holds the terms that the DC bench sees, at ss_hot, where the LSB in photoelectrons is largest. The search leaves a residual spread evenly over one step, which gives LSB/sqrt(12), and random steps add LSB x DNL_rms / sqrt(2). Decision noise after the vote is a silicon term and is not in it.

   ================================ ============= ===============================================
   Term                             Photoelectron Basis
   ================================ ============= ===============================================
   Quantisation                     0.0708        LSB 0.2452 at ss_hot
   Random DNL                       0.0033        0.019 LSB rms
   Threshold-current spread         0.0089        1.7 % of 0.536 V_pe
   Spread of V_pe between samples   0.0082        1.5 % of 0.536 V_pe
   Sum in quadrature                0.0719        limit 0.1, budget 0.075
   ================================ ============= ===============================================

   With ``dac_scale`` from the formula the quantisation term is sigma_u / 27.7, so the budget holds up to sigma_u = 2.0 V_pe. Beyond that only a smaller untrimmed spread helps.

   The threshold bench with the new DAC gives the following (30 samples a corner). At ss_cold sample 11 failed its operating point at code 24 during the search ("timestep too small", node ``vdd``), so that corner has 29 values. Samples 24 at tt and 17 at ff_cold read V_pe from an unsettled transient (see above). With the quiet run subtracted they give 0.554 and 0.634 trimmed, which makes the trimmed sigma 0.064 at tt and 0.046 at ff_cold.

   ========= ================ ================= ============== ===============
   Corner    Untrimmed mean   Untrimmed sigma   Trimmed mean   Trimmed sigma
   ========= ================ ================= ============== ===============
   tt        0.47             1.77              0.596          0.068
   ss_hot    -0.63            1.82              0.670          0.064
   ss_cold   -1.18            1.96              0.596          0.059
   ff_cold   1.12             1.80              0.568          0.062
   ========= ================ ================= ============== ===============

   The trimmed mean sits about LSB/2 above the threshold current, because the search keeps the highest code that does not fire, and it moves by 0.10 V_pe over the corners (0.568 to 0.670). A threshold current smaller by LSB/2 would centre it on 0.5 V_pe. The untrimmed mean moves from -1.18 to +1.12 V_pe, more than the 0.5 sigma_u that the plan allows for the systematic residue.

Power-up
   The ``startup`` bench ramps the supply and the reference current from zero in 100 us with the SiPM already biased, and after 6 ms, the earliest reset release, compares the quiet load difference with the one of the operating point at full supply. It reads 0.40 / 0.19 / 0.15 / 0.62 mV apart at tt / ss_hot / ss_cold / ff_cold (``signoff sim signoff/hesper_trim.toml startup``, extracted core), so the second DC solution that source stepping finds (``tim_c`` at 0.10 V) is not where the front end lands. During the ramp the cathode side does sit in that low state up to about 0.55 V and then snaps out of it within 0.3 us, and near 0.69 V the integrator's OTA comes alive as quickly. With a 10 us ramp and trapezoidal steps of up to 1 us these events stopped the run with "timestep too small" at ss_cold and ff_cold. Steps of 0.02 us pass through them, so the bench uses Gear integration with the 1 us steps, and the 100 us ramp, which also passes at ff_cold where the 10 us ramp still failed with Gear.

Loop stability
   The ``loops`` bench breaks each loop at one gate inside the cells (the gate of the common gate for each booster loop, the gate of the level shifter for the dump servo), puts a probe source pair there, and takes the loop gain from voltage and current injection (Tian's method, as ``ota_loop`` does). The boosters are broken in the extracted core, the servo in the integrator's schematic.

   ============ ====================== ====================== ======================
   Corner       Anode booster          Cathode booster        Dump servo
   ============ ====================== ====================== ======================
   tt           85.4 deg, 1.21 MHz     85.8 deg, 1.32 MHz     82.9 deg, 2.91 MHz
   ss_hot       95.7 deg, 0.85 MHz     86.7 deg, 0.97 MHz     84.8 deg, 2.07 MHz
   ss_cold      104.2 deg, 0.83 MHz    86.6 deg, 1.20 MHz     84.0 deg, 2.49 MHz
   ff_cold      84.7 deg, 1.54 MHz     85.4 deg, 1.72 MHz     81.0 deg, 3.94 MHz
   ============ ====================== ====================== ======================

   Note that the anode booster's gain at 100 Hz is 34 dB at tt but 15 dB at ss_hot and 10 dB at ss_cold, because its load ``xmla`` is in triode there (Headroom at 1.08 V). Zin at 1 MHz still meets its row at those corners (32 and 29 ohm), since at 1 MHz the loop's gain is near one at every corner.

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

Comparator placed compactly
   The comparator's devices now sit in four short rows of their own, each tail source drawn as one device of 32 or 16 fingers, the second stage in two-finger pairs and the output NOR and reset gates in one row above their PMOS, aligned finger for finger. In the merged extraction below, ``s2``, ``s2m``, ``fire``, ``fire_n``, ``tail1``, ``tail2``, ``pan`` and ``pap`` carry 7 to 12 fF each and ``trig`` 4 fF, against 40 to 70 fF before, and the mirror nodes ``drain_a`` and ``drain_c`` 530 and 496 fF. In the channel's ``walk`` at tt the comparator's delay (``trig_delay`` less ``load_delay``) is 0.56 to 0.57 ns against 1.06 ns before and 0.40 ns on the schematic, and the walk reads 167.6 ps (crossing spread 162.1 ps). The core grew to 260.6 by 674.6 um.

Run time on the extracted core
   Magic extracts every finger as a device of its own, 1505 in all against 84 in the schematic, and the channel's ``walk`` at tt took 17 minutes on that netlist against 2 on the schematic. With all 120 runs of ``threshold`` on it, a CI run did not finish in two hours. ``layout/extract.tcl`` now extracts the flattened core with wiring capacitance, and ``layout/merge_fingers.py`` joins the fingers of one size between the same nets into one device whose width, finger count and junction areas and perimeters add up, drops shorted dummies (114) and sums parallel wiring capacitors. The result has 62 MOS, 44 resistors and 520 capacitors with 5.61 pF of wiring. signoff matches it against the schematic and simulates it through the core's ``extracted`` key. On it, ``walk`` at tt took 2 min 53 s and ``threshold`` at tt (30 samples) 18.6 CPU minutes, 37 s a sample.

Logic flow
----------

``make flow`` runs ``flow/run.sh``, which takes ``hesper_ctrl`` through the kit's stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform, from the RTL to a routed and filled GDS and the flow's own KLayout DRC, in ``build/flow``. The script empties that folder first, so no old result is read. It then times ``6_final.odb`` with its extracted ``6_final.spef`` in OpenROAD, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each run loading one corner only and derating every delay by 5 % (``set_timing_derate -early 0.95 -late 1.05``). ``flow/flow_figures.py`` reads the reports and prints ``violations``, ``slack_slow_ns`` and ``slack_fast_ns``, the latter two each the worse of setup and hold at that corner. A missing or unreadable report makes it exit non-zero. The ``flow`` bench of ``signoff/hesper_trim.toml`` runs the same script.

Yosys's own front end (``read_verilog -sv``, the flow's default) reads the RTL without a warning, so ``read_slang`` is not used. The routed netlist ``6_final.v`` with the kit's cell models passes the logic's own Icarus test (37 of 37 checks), the same as the RTL.

These settings mattered:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``DIE_AREA``, ``CORE_AREA``
     - 150 by 150 um, core from 20 to 130 um
     - The platform's power ring needs a core of 100 um or more, 20 um inside the die. The 325 cells (4654 um2) fill about 38 % of it.
   * - ``CORNERS``, ``HOLD_SLACK_MARGIN``
     - ``slow fast``, 0.1 ns
     - The stock flow otherwise repairs the typical corner only, and hold binds at the fast one
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
     - The platform's tracks miss the cells' grid
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - Decap cells break rule M1.b
   * - ``TMPDIR``, ``NUM_CORES``, ``OR_SEED``
     - ``/tmp``, 2, 42
     - abc hangs with a long ``TMPDIR`` and no terminal, and the seed keeps placement repeatable

``flow/constraint.sdc`` puts the 100 MHz clock on ``clk`` and gives the configuration inputs and ``rst_n`` an input delay, and every output an output delay, of 20 % of the period (2 ns), with a 20 fF load as an estimate of a switch driver's gate and its wire. ``trig`` clocks the gate flip-flop ``event_gate``, so it gets a clock of its own in an asynchronous group with ``clk``. Every crossing between the two goes through the two-stage synchronisers ``gate_sync`` and ``trig_sync``, and ``arm`` clears the gate flip-flop asynchronously.

The release of ``rst_n`` is timed as if the readout drove it from ``clk``. If it is released asynchronously, only ``count[0]`` and the first synchroniser stage ``trig_sync[0]`` see a D input that differs from their reset value in the first cycle, so the worst case is a settle wait one clock longer.

``violations`` adds the detailed router's DRC violations (its last count in the route log, which must equal the entries of ``5_route_drc.rpt``), the KLayout DRC errors, the antenna pin violations of ``check_antennas`` after routing, the signal nets of two pins or more without a wire, and the max slew, capacitance and fanout violations of the final database at each corner.

Density rules in the KLayout DRC
   The flow's ``make drc`` (``sg13g2_minimal.lydrc``) gave 13 errors on the first run, all global density and fill coverage rules (AFil, GFil, M1 to M5 ``.j/k`` and ``Fil.h/k``) with the whole 150 um die as the marker. The block alone cannot reach a chip's density, and the chip's own fill meets these rules. The measurement counts every rule whose description names neither a density nor a coverage ratio, and reports the density errors on a line of their own.

Fanout count crashing OpenROAD
   In the timing script, ``sta::max_fanout_violation_count`` on a freshly loaded database ended OpenROAD with signal 11 in ``sta::CheckFanouts::check``. The script now runs ``report_check_types -max_slew -max_capacitance -max_fanout -violators`` first, and the counts then read 0.

Model
-----

``model/hesper_trim_model.sv`` is a real-number model of the channel for the logic's bench and for records too long for the transistors. It is evaluated on a fixed 10 ps step wherever an edge can come, on a 0.2 ns step while the load difference is far from the trip, and not at all while the channel is quiet. Each pole is solved exactly for an input that moves linearly over the step, and the comparator's turn is placed inside the step, so a trig edge lands within 2 ps of a reference integration on a 0.5 ps step (``tests/test_model.py``).

Equations
   The SiPM pulse started by ``pulse(Q)`` is i(t) = Q (e^(-t/38 ns) - e^(-t/7 ns)) / 31 ns. It passes four real poles in cascade: the input pole (320 pF times the loop the photocurrent sees), the mirror pole, the pole between the timing copy and the loads, and the load pole. The load difference is

   v = R i_k + V_off + V_lsb (code - 32) - V_thr thr_en,

   filtered by the load pole and held below V_limit, where i_k is the current after the cascode pole and R the transimpedance. The comparator sees v through its own input pole as v_c and integrates s' = sgn(v_c - V_trip) abs(v_c - V_trip)^n, held within +-A, and ``trig`` follows the sign of s after t_d. V_trip is 0, or -V_hys while ``trig`` and ``hyst_en`` are high. ``cmp_rst`` holds s at -A and ``trig`` low. With n = 1 this is a preamplifier with one pole and a second stage that integrates its current. A static overdrive of 1 mV turns it within 7 ns at every corner, so the calibration's wait of 40 ns after ``cmp_rst`` sees every code that fires. The integrator collects q, the current after the mirror pole, while ``int_gate`` is high and ``int_rst`` low, and gives

   vint = V_reset + V_ped t_open / t_gate + T(q),

   held at or above V_low, where T is the measured table of the vint step against charge, interpolated linearly, proportional to q below its first entry and continued with the best line's slope beyond its last. ``int_rst`` holds vint at V_reset.

Where the parameters come from
   ``model/model_run.py`` is the ``model`` bench of ``signoff/hesper_trim.toml``. At each corner it runs the decks of ``benches/model/`` on the channel (extracted core, the other blocks from their schematics) with ngspice, one after another, fits the parameters, writes ``model.params`` into the run's folder, and runs the model's charge sweep (``model/model_bench.sv``) in Icarus. ``make model-params`` writes the fit at tt to ``tests/cases/model_tt.params`` for the logic's bench.

   .. list-table::
      :header-rows: 1

      * - Parameters
        - Run
        - Fit
      * - ``offset_v``, ``lsb_v``, ``threshold_v``
        - ``timing``: trim search, operating points at the trimmed code with the threshold off and on and at the next code, DC sweeps of a test current at the pins across the trip
        - load difference less the comparator's trip in the same threshold state; the DAC's line runs through the trimmed code and the next, and ``offset_v`` is that line at code 32
      * - ``transimpedance_ohm`` and the four poles
        - ``timing``: AC from a source beside the SiPM's photocurrent to the loads, trimmed code, threshold on, comparator held in reset
        - gain and four real poles on the complex logarithm, 100 kHz to 300 MHz, Levenberg-Marquardt
      * - ``comparator_pole_ns``, ``comparator_area``, ``comparator_exponent``, ``comparator_delay_ns``
        - ``timing``: four current ramps into the loads (2 to 22 mV/ns at the crossing), threshold and hysteresis on
        - pole on a 0.2 ns grid refined around its best point, exponent and area searched for each pole, delay the mean remainder from the turn to the edge
      * - ``hysteresis_v``
        - ``timing``: slow ramp into the loads (0.2 mV/ns)
        - step of the load difference 10 ns after ``trig`` rises, less the ramp's own line
      * - ``reset_level_v``, ``pedestal_v``, energy table, ``integrator_gain_v_per_c``, ``load_limit_v``
        - ``energy1``, ``energy2``: the channel at 0 and eleven charges from 10 to 250 pC, gate opened 2 ns after onset for 320 ns, vint read 5 ns after it closes
        - vint step less the quiet gate's, best-line slope, highest load difference
      * - ``swing_low_v``
        - ``ota``: the OTA with its inverting input 0.1 V above the reference
        - output level
      * - figure ``ota_gain_bottom_db``
        - ``ota``: open-loop gain at 10 Hz with the output held at vint of 250 pC
        -

   The crossing times of the transistors come from ``crossing``: the channel at the trimmed code with threshold and hysteresis on, as in the walk bench, one transient for each of 10, 40, 100, 160, 200 and 250 pC, each stopped once ``trig`` is high. A crossing time is the ``trig`` edge after the pulse onset. ``energy_inl_pct`` is the worst deviation of the model's vint from its least-squares line over the eleven charges, in percent of full scale, which is the line's change from no charge to 250 pC. ``crossing_error_ps`` is the worst absolute difference of the six crossing times.

Figures
   From ``signoff sim signoff/hesper_trim.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`` at commit c0b7cdf: the model with its parameters fitted at each corner, against the channel with the extracted core and the other blocks from their schematics. The limits are the specification's (1 % of full scale, 50 ps). CPU time is that of ngspice, Icarus and the fit, about 10 minutes of wall time for the four corners on two cores.

   ======== ============== ================= =================== ======================== ====== ========
   Corner   energy_inl_pct crossing_error_ps Worst crossing at   ota_gain_bottom_db       Code   CPU, min
   ======== ============== ================= =================== ======================== ====== ========
   tt       0.966          29.0              250 pC              78.07 at vint = 0.425 V  33     4.8
   ss_hot   1.426          13.8              10 pC               74.84 at 0.388 V         28     4.4
   ss_cold  0.931          7.9               250 pC              78.34 at 0.382 V         26     5.1
   ff_cold  0.813          39.3              250 pC              79.87 at 0.463 V         36     4.1
   ======== ============== ================= =================== ======================== ====== ========

   The model's search ends on the transistors' code at every corner. The energy INL follows the transistors' own table (1.429 % at ss_hot when computed from the table directly), so the miss at ss_hot is the energy path's. Its gain falls from 1.372 mV/pC at 10 pC to 1.262 mV/pC at 250 pC there (1.522 to 1.428 at tt), which is the energy copy's compression (see Energy copy compressed). With full scale taken as the line's span over 10 to 250 pC instead of from no charge, tt reads 1.005 %.

Comparator delay as a plain integral
   A comparator that integrates its overdrive (n = 1) and then waits a fixed delay left 31 ps rms over the four ramps at tt (area 0.81 mV ns, delay 604 ps), because the measured delay falls from 1485 to 833 ps between 2.0 and 21.3 mV/ns, about as slope^-0.24 rather than slope^-0.5. With the exponent fitted as well (0.293 at tt) the ramps agreed within 6.4 ps rms.

Comparator delay at ff_cold
   At ff_cold the same ramps gave 1059, 979, 847 and 705 ps at 1.9, 4.9, 10.4 and 21.7 mV/ns, which flattens towards slow ramps where tt keeps rising. The integral alone fitted them with 31 ps rms, and the model then crossed 6 to 65 ps late over the charge sweep (``crossing_error_ps`` 64.7). Ramps injected at the pins instead of the loads gave the same delay at the slowest and the fastest ramp within 8 ps, so the way the ramp enters was not the cause. An input pole ahead of the integral (0.93 ns at ff_cold) fits the ramps within 3.8 ps rms and gives 39.3 ps on the sweep. At tt it moves the worst crossing difference from 9.2 to 29.0 ps, because the pole and the exponent trade against each other over four ramps, so the fit is not unique.

DAC line from the end codes
   With ``lsb_v`` taken from codes 0 and 63 (4.66 mV at ss_cold) the model's search ended on code 25 at ss_cold against the transistors' 26, because the step between codes 26 and 32 is 4.79 mV there and code 26 sat only 0.69 mV below the trip. The model then crossed up to 300 ps late. The line now runs through the trimmed code and the next, and the codes agree at every corner. ``offset_v`` is then the line's value at code 32, which at ss_cold is 0.24 mV below the quiet load difference measured there.

Three front-end poles
   With the input, mirror and load poles alone the model crossed 56 to 68 ps early at 10 to 100 pC at tt. Above 300 MHz the measured transfer carried 90 ps of phase delay that three poles cannot give (-319 degrees at 1.1 GHz). A fourth pole, the cascode pole between the timing copy and the loads, brought the difference to 6 to 13 ps. The fit ends at 300 MHz, because up to 1 GHz it favours the range above the crossing's content and left the model 28 to 44 ps early.

Hysteresis read as a trip
   The hysteresis source steers into the loads once ``trig`` is high, so on a slow ramp up and down at tt the load difference at the falling edge lay only 0.7 mV below that at the rising edge, most of it the comparator's own lag. It is read as the 7.6 mV step of the load difference instead, which the model applies as a lower trip.

Edge after a short delay
   The comparator's fixed delay (6 ps at tt) is shorter than the 10 ps step, so an edge found at the end of its step was already due and came up to 4 ps late. The step is now shortened ahead of a predicted turn.

Crossing runs
   The first crossing deck ran 15 ns at a 5 ps step after an onset at 5 ns and took 276 s at tt. Each transient now stops once ``trig`` is high, with the onset at 2 ns and a 10 ps step, which takes 66 s and gives the same crossing times within 0.1 ps.

Crossed corners
---------------

The locked corners pair slow devices with 1.08 V and high-value passives, and fast devices with 1.32 V, 0 C and low-value passives. The eight corners of ``benches/blocks/crossed.toml`` cross these pairings within the specification's ranges (1.08 to 1.32 V, 0 to 70 C, the kit's ``mos``, ``res`` and ``cap`` corners). They are run once outside CI and are not part of the locked configuration.

============== ======= ====== =========== ===================
Corner         Process Supply Temperature rppd and MIM
============== ======= ====== =========== ===================
ss_cold_high   ss      1.32 V 0 C         wcs
ff_hot_low     ff      1.08 V 70 C        bcs
ss_cold_bcs    ss      1.08 V 0 C         bcs
ss_hot_bcs     ss      1.08 V 70 C        bcs
ff_cold_wcs    ff      1.32 V 0 C         wcs
ff_hot_wcs     ff      1.08 V 70 C        wcs
sf_cold        sf      1.08 V 0 C         typical
fs_cold        fs      1.08 V 0 C         typical
============== ======= ====== =========== ===================

You run each block's shortest bench at all eight corners with

``signoff sim benches/blocks/crossed.toml BENCH --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs,sf_cold,fs_cold -j 2 --out build/so_crossed_BENCH``

after ``make netlists layout rtl``, with ``--samples 0`` for ``headroom``. The benches are ``zin`` (one AC analysis) and ``snr`` (``.noise`` and one 150 ns transient) for the front end and splitter, ``walk`` for the comparator and the timing path, ``loops`` for the boosters and the dump servo, ``dac_scale`` for the trim DAC, ``ota_loop`` for the OTA and integrator, ``headroom`` on nominal devices and ``startup`` for the bias and front-end levels, ``power_blocks`` for the quiet power, and ``channel`` for the whole channel with its logic. Every bench but ``ota_loop`` simulates the extracted core (``build/layout/core_merged.spice``) with bias, trim_dac, ota and integrator as schematics. ``ota_loop`` simulates the ota and integrator schematics. The rows whose names end in ``_ff_hot`` run each bench again at 70 C and at 1.08 and 1.32 V, with the passives of the corner named.

On the core of the CI run
   Commit d06efdf, whose circuits are those of the CI run of 396d565, ran every bench above at all eight corners, and ``threshold`` too, with its 30 mismatch samples (``signoff sim benches/blocks/crossed.toml walk channel snr zin dac_scale ota_loop`` with ``-j 6``, ``headroom --samples 0``, ``startup power_blocks loops`` and ``threshold -j 8``, each with the eight corners above). The first run took 10.5 minutes on 6 cores, the ``headroom`` and ``startup`` runs 1.4 and 4.7 minutes on 2 cores each beside it, and ``threshold`` 34 minutes on 8 cores. ``calibration`` (5 mismatch samples of the whole channel) was not run. The ``channel`` bench still runs the start-up search on nominal devices at each corner.

============ ============= ======== ===== ===== =========== ========= ========= ====== ======== =====
Corner       channel       200 pC   snr   walk  zin a / c   threshold headroom  ota PM start-up power
             (code)        step, mV dB    ps    ohm         sigma, pe quiet, mV degree mV       mW
============ ============= ======== ===== ===== =========== ========= ========= ====== ======== =====
ss_cold_high 2 events (40) -274.9   21.42 170.8 24.1 / 22.5 0.0724    -121.4    91.1   0.47     8.63
ff_hot_low   2 events (35) -328.6   20.03 188.7 26.8 / 27.1 0.0723    -98.0     76.9   0.40     6.82
ss_cold_bcs  2 events (33) -324.3   21.01 178.2 27.9 / 25.0 0.0632    -119.6    81.5   0.14     6.56
ss_hot_bcs   2 events (27) -327.3   20.23 191.3 32.1 / 34.5 0.0684    -117.7    75.2   0.18     6.54
ff_cold_wcs  2 events (35) -277.9   21.24 168.1 20.9 / 18.8 0.0614    -101.5    89.8   0.72     9.04
ff_hot_wcs   2 events (35) -269.5   20.74 199.0 29.5 / 30.4 0.0684    -98.0     91.7   0.47     6.79
sf_cold      2 events (36) -297.4   21.15 176.2 26.1 / 24.7 0.0666    -116.0    90.0   0.25     6.74
fs_cold      2 events (29) -292.4   21.23 169.7 25.2 / 24.9 0.0620    -106.8    90.4   0.25     6.75
============ ============= ======== ===== ===== =========== ========= ========= ====== ======== =====

Each event gave one ``trig`` edge at every corner. The 200 pC step is net of the pedestal against -333.9 mV expected, and the power is the sum over the blocks from ``power_blocks``. The booster loops keep 85.2 to 86.8 degrees of phase margin and the dump servo 82.3 to 84.1 degrees. The trim DAC's LSB is 0.214 to 0.240 photoelectron and its threshold current 0.453 to 0.538 photoelectron. The trimmed codes of the threshold samples run from 5 to 59, so no sample reached either end of the range. The untrimmed spread is 1.67 to 1.93 photoelectron sigma.

At 70 C and both supplies, with each corner's passives (the ``_ff_hot`` rows), the channel gives 2 events at all 16 points. Over those points the SNR runs from 19.87 to 20.93 dB and the trimmed spread from 0.058 to 0.082 photoelectron sigma. The one SNR below 20 dB is ff with low-value passives at 1.32 V, which is the locked ff_cold corner at 70 C and already stands on the pending list as ``snr_ff_hot``. Slow silicon at 70 C and 1.32 V gives 20.84 dB with high-value passives and 20.13 dB with low-value ones.

At the eight corners themselves, of the binding rows these benches judge only two miss, and both miss at the four locked corners for the same causes:

- ``walk`` is 168.1 to 199.0 ps against 150 ps. The worst cases are ff_hot_wcs at 199.0 ps and ss_hot_bcs at 191.3 ps, against 185.1 ps at the worst locked corner (ss_hot). Both are at 70 C and 1.08 V, as ss_hot is. What adds the 6 to 14 ps beyond ss_hot there was not separated.
- ``headroom_quiet`` is -121.4 to -98.0 mV and ``headroom_pulse`` -121.6 to -98.1 mV against 50 mV. At every corner the worst device is the bias block's reference cascode ``xbias.xmnka``, as at the locked corners.

The stretch rows of SNR and walk miss too, as at the locked corners. Walk and headroom stand on the pending list as ``crossed_walk`` and ``crossed_headroom``. Their attempts are those of the ``walk`` and headroom rows. Nothing was mended in this run.

Earlier runs
   The runs below used earlier cores. The figures of the first table come from commit 284b149.

============== ============ ============================================================== ======================
Corner         Bench        Figures                                                        Result
============== ============ ============================================================== ======================
all eight      zin          anode 18.9 to 29.5 ohm, cathode 18.8 to 34.6 ohm (ss_hot_bcs)  met
ss_cold_high   snr          20.69 dB (V_pe 23.2 mV, noise 2141 uV)                          met
ss_cold_bcs    snr          20.10 dB (17.6 mV, 1740 uV)                                     met
ss_hot_bcs     snr          19.49 dB (16.1 mV, 1706 uV)                                     missed
ff_cold_wcs    snr          20.56 dB (23.0 mV, 2161 uV)                                     met
sf_cold        snr          20.41 dB (20.0 mV, 1910 uV)                                     met
fs_cold        snr          20.54 dB (19.8 mV, 1858 uV)                                     met
ff_hot_low     snr          18.55 dB from the deck (9.10 mV, 1075 uV), no row figure        missed
ff_hot_wcs     snr          18.99 dB from the deck (9.24 mV, 1038 uV), no row figure        missed
ss_cold_high   walk         159.9 ps, code 30                                               missed, as known
ss_cold_bcs    walk         159.8 ps, code 25                                               missed, as known
ss_hot_bcs     walk         184.9 ps, code 27                                               missed, as known
ff_cold_wcs    walk         160.9 ps, code 35                                               missed, as known
sf_cold        walk         163.4 ps, code 28                                               missed, as known
fs_cold        walk         164.5 ps, code 26                                               missed, as known
ff_hot_low     walk         212.2 ps, code 63                                               missed, trim at range end
ff_hot_wcs     walk         206.8 ps, code 63                                               missed, trim at range end
all but ff_hot dac_scale    LSB 0.210 to 0.241 pe, threshold 0.463 to 0.512 pe              recorded
ff_hot_low     dac_scale    LSB 0.323 pe, threshold 0.471 pe, V_pe 9.28 mV                  recorded, see below
ff_hot_wcs     dac_scale    LSB 0.335 pe, threshold 0.417 pe, V_pe 9.40 mV                  recorded, see below
all eight      ota_loop     phase margin 75.2 to 91.7 degree, DC gain 71.0 to 82.7 dB        met
all eight      headroom     quiet -81 to -152 mV, pulse -130 to -254 mV, branch 70.8 uA     missed, as known
ss_cold_high   channel      1 event, 3 edges at 1 pe, code 30, 8.62 mW                      missed
ff_hot_low     channel      1 event, no edge at 1 pe, code 63, 6.72 mW                      missed
ss_cold_bcs    channel      2 events, code 25, 6.54 mW                                      met
ss_hot_bcs     channel      2 events, code 27, 6.47 mW                                      met
ff_cold_wcs    channel      1 event, 9 edges at 1 pe, code 35, 9.05 mW                      missed
ff_hot_wcs     channel      1 event, 6 edges at 1 pe, code 63, 6.69 mW                      missed
sf_cold        channel      2 events, code 28, 6.74 mW                                      met
fs_cold        channel      1 event, 2 edges at 1 pe, code 26, 6.69 mW                      missed
============== ============ ============================================================== ======================

The 200 pC event gave one edge at every corner. Its ``vint`` step, net of the pedestal, is -246 to -316 mV against -334 mV expected, inside the channel bench's 50 % window but 5 to 26 % short, and shortest at ff_hot_wcs. For comparison, the same commit gives ``snr`` 20.13 dB at ss_hot and 20.16 dB at tt, ``walk`` 178.7 ps at ss_hot and 158.5 ps at ff_cold, and ``channel`` 1 event at ff_cold (9 edges at 1 pe) and 2 events at ss_cold. The walk at ff_hot is therefore 28 to 34 ps beyond the worst locked corner.

After the comparator, reference divider and load capacitor changes, the same benches but ``dac_scale``, ``ota_loop`` and ``headroom`` were run again at all eight corners on the extracted core (``signoff sim benches/blocks/crossed.toml channel snr zin walk``, commit a90d8f3, whose circuits are those of the CI run):

============== ============================ ======================= ============= ===================
Corner         channel (1 pe edges, events) snr, dB                 walk, ps      zin, ohm
============== ============================ ======================= ============= ===================
ss_cold_high   1, 2 events                  21.35                   163.9         21.7 / 22.6
ff_hot_low     0, 1 event                   19.06 (deck, no figure) 231.5         22.2 / 28.7
ss_cold_bcs    1, 2 events                  20.71                   162.5         26.3 / 25.1
ss_hot_bcs     1, 2 events                  20.05                   184.8         29.4 / 34.6
ff_cold_wcs    1, 2 events                  21.20                   213.5         19.5 / 18.8
ff_hot_wcs     0, 1 event                   19.49 (deck, no figure) 230.9         25.0 / 32.3
sf_cold        1, 2 events                  21.00                   166.7         23.8 / 24.8
fs_cold        1, 2 events                  21.14                   167.2         23.3 / 24.9
============== ============================ ======================= ============= ===================

The chatter is gone and SNR at ss_hot_bcs now meets 20 dB. Both ff_hot corners still fail as below, and now neither gives an edge for the photoelectron. Walk at ff_cold_wcs rose from 160.9 to 213.5 ps with these changes, and its cause was not looked into.

On the core with its energy path changed, and with the walk bench's ``vntol=1e-5`` (see CI time, second round), ``signoff sim benches/blocks/crossed.toml walk --corner ff_cold_wcs,ff_cold`` gives 176.4 ps at ff_cold_wcs against 159.6 ps at ff_cold. The ff_cold_wcs run still took 11 minutes against about 3 at ff_cold, so Newton still works hard at that corner. Higher-value load resistors and capacitors slowing the load node would explain the 17 ps, but that was not separated.

Front end at fast, hot and 1.08 V
   The figures above at ff_hot_low and ff_hot_wcs come from the core before its NMOS sources were widened (see Front end at fast silicon and 70 C). On the widened core (commit 2f7e2fb, ``signoff sim benches/blocks/crossed.toml channel snr walk --corner ff_hot_wcs``) ff_hot_wcs calibrates to code 35, gives one edge for each event (``events_ok`` 2), 20.38 dB of SNR and 199.6 ps of walk. The single photoelectron's net ``vint`` step there is -0.189 mV against -0.267 mV expected, inside the channel bench's window, and the 200 pC step -269 mV against -334 mV. The other crossed corners were not run again.

Noise split at ff_hot
   Before the NMOS sources were widened, at both ff_hot corners ``scripts/noise_split.py`` stops because the device contributions add up to 1.54 and 1.59 mV against the total of 1.08 and 1.04 mV that ngspice integrates, against 1 to 4 % at the other corners. The two largest contributions are the cancel cascodes in triode (``xm24`` and ``xm28`` of the extracted core, 0.47 mV each). The row therefore has no figure there. The SNR in the table uses the deck's own total, and the sum of the parts would give 15.5 dB. Why the parts exceed the total was not found.

Comparator chatter at one photoelectron
   At ss_cold_high the dump of the loads shows the mechanism. As ``trig`` rises, ``tim_a`` jumps by 4.4 mV within 0.5 ns, which takes the load difference from +2.0 to -2.4 mV before the hysteresis current has settled through the load pole. The comparator falls back, the falling edge kicks the difference up by 8 mV, and it fires again. The extracted core couples ``tim_a`` to ``xcmp_hys`` (3.5 fF) and to the hysteresis switch gate ``xcmp_hys_on`` (0.8 fF), and ``tim_c`` to ``xcmp_hys`` (3.0 fF). The switch that the gate drives sits on ``tim_a`` alone, so its overlap charge also lands on one load. Which of these paths carries most of the kick was not separated. A single photoelectron stays near its threshold for tens of nanoseconds, so it gives 2 to 9 edges (3 at ss_cold_high, 9 at ff_cold_wcs, 6 at ff_hot_wcs, 2 at fs_cold). The locked ff_cold corner gives 9 edges too, so the function row already fails there on the extracted core. The 200 pC event crosses fast enough to give one edge. The fix belongs to the comparator and its layout (a kick that is common to both loads, or a hysteresis that acts before the edge reaches the loads) and is not made here. It was then mended in the comparator (see Hysteresis source kicking its own load). With the hysteresis current steered between the loads (commit cdd165c), ``channel`` on the extracted core gives one edge for the single photoelectron at ss_cold_high, ss_cold_bcs, ss_hot_bcs, ff_hot_wcs, sf_cold and fs_cold, and two at ff_cold_wcs. With switched dummies against both hysteresis switches added (01fcda7), ff_cold_wcs gives one edge too. Both runs came before the reference divider and the load capacitor changed. At ff_hot_low the photoelectron still gives no edge, because the calibration ends at code 63 (see Front end at fast, hot and 1.08 V).

SNR with low-value passives at ss_hot
   At ss_hot_bcs the rppd loads are 18 % lower than at ss_hot (234 against 286 ohm per square). The photoelectron falls from 18.8 to 16.1 mV (-1.36 dB) while the noise falls only from 1853 to 1706 uV (-0.72 dB). The margin of 0.13 dB at ss_hot does not cover the 0.65 dB lost, so the row misses by 0.5 dB. The split of the noise by block was not compared between the two corners.

Headroom
   The worst device is ``xsplit.xmkec`` at every crossed corner but ff_hot, as at the locked corners (-81 to -152 mV quiet). At ff_hot the NMOS sources above join it, and the least branch current through a 250 pC pulse falls to 70.8 uA against 97 uA or more elsewhere.

Nothing was changed in trim_dac, ota, integrator or the logic. A wider DAC range would cover the ff_hot offset only by a larger LSB at every corner, and would not restore the lost gain.

Logic bench
-----------

``make logic`` runs ``tests/logic/run_logic.sh``, which compiles ``hesper_ctrl`` with the channel model and with the reset test in Icarus, runs every case and prints ``failures`` and ``reset_unknowns``. The ``logic`` command bench of ``signoff/hesper_trim.toml`` runs the same script once, without corners. The script stops with a non-zero exit and prints no figure when a bench fails to compile, a run ends in ``$fatal`` or a runtime error, or a run prints no result. You can point it at another model source or parameter file through ``MODEL_SOURCE`` and ``MODEL_PARAMS``. The default is ``tests/cases/model_tt.params``.

Every case of the model bench is one run, because the model reads its parameters at time zero. ``tests/cases/logic_bench.cases`` gives each case its offset in LSB at code 32, which the script turns into ``+offset_v`` with the file's ``lsb_v``, and the code that offset should give. The offset is placed half an LSB below a code boundary, except in ``cal_code_32``, where the model sits exactly at its trip. A second model instance, always quiet and with ``thr_en`` and ``hyst_en`` low, is stepped through all 64 codes by the bench with a ``cmp_rst`` pulse and eight clocks before each sample, and the highest code that does not fire is the reference for the search. In every case the bench also counts unknown outputs after the first clock edge and any ``thr_en`` or ``hyst_en`` high before ``cal_done``.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Accepted
   * - ``cal_code_0`` to ``cal_code_63`` (0, 1, 20, 32, 44, 62, 63)
     - offsets of both signs, zero and near both rails
     - sweep gives the intended code, search within 1 LSB of the sweep, 48 samples (every vote ends at its eighth equal sample), one pedestal gate
   * - ``pulse_pe_last_vote``
     - a photoelectron just after the first sample of bit 0's vote, code 45 sitting half an LSB below the trip
     - search within 1 LSB, no event gate
   * - ``pulse_200pc_msb_vote``
     - 200 pC at the first sample of bit 5's vote
     - any code, no event gate, then after a new ``rst_n`` pulse a search within 1 LSB
   * - ``pulse_train_msb_vote``
     - four 200 pC pulses 150 ns apart from the first sample of bit 5's vote
     - as above
   * - ``event_reset``
     - ``rst_n`` falls 150 ns into the gate of a 200 pC event
     - reset levels within 1 ns (gate closed, ``int_rst`` high, ``trim`` 32, enables low), then a new search within 1 LSB and a normal 10 pC event
   * - ``back_to_back``
     - 10 pC, a second 10 pC 100 ns into its gate, a third 20 ns after re-arming (or after ``trig`` falls, if that comes later)
     - two gates of 320 ns within 10 ns, each opening within 2 ns of its ``trig`` edge, ``vint`` steps within 50 % of 1.67 mV/pC
   * - ``enables``
     - ``cfg_thr_en`` and ``cfg_hyst_en`` stepped every 70 ns during the search, then all four levels
     - enables low until ``cal_done`` and equal to the configuration after it, search within 1 LSB, no gate for 2 us with the input quiet, one gate for a photoelectron

The calibration has no defence against a pulse besides the vote. A bit is cleared only when ``trig`` is high in 8 of its up to 15 samples, that is for about 400 ns of one vote. With the model's example parameters a single 200 pC pulse keeps ``trig`` high for 7 samples and is outvoted (code 44 as intended, after 15 samples of bit 5), while the train of four clears bits 5 and 4 (code 15 for 44). A pulse that does corrupt the code is not detected by the logic, so the readout must pulse ``rst_n`` again, which repeats the whole search.

The reset test drives ``rst_n`` low from time zero with the clock running into two instances, one with ``trig``, ``cfg_thr_en`` and ``cfg_hyst_en`` low and one with them at x. Every output bit is checked on both clock edges and on every change, from the first rising clock edge after ``rst_n`` falls until 60 clocks after release, and the inputs go to defined levels at release. The second instance then calibrates, opens an event gate and is reset again with its inputs at x. ``reset_unknowns`` is the number of output bits, summed over the three cases, that were x or z at any checked instant.

A vote that ends early and one that runs to its fifteenth sample are covered by ``tests/rtl/ctrl_test.sv`` (48 and 90 samples), so the model bench checks only the early end.

Failures met while building the bench:

Icarus runs a case statement on strings wrongly
   A ``case`` on the case name gave ``VVP ERROR: %cmp/u operand width mismatch``, then ran the first branch for every name, and vvp still exited 0. The names are compared with ``if`` now, and the script treats ``VVP ERROR`` in a log as a failed run.

$isunknown on a concatenation
   Icarus 13 returns 1 for ``$isunknown({a, b})`` with both parts known, so every case counted 1375 unknown outputs. The bench uses a reduction XOR compared with x instead.

Event gate measured before it opened
   The event check waited for ``int_gate`` to be low, which it already was just after the pulse, so it measured the pedestal gate and reported no ``vint`` step. It now waits for the gate to open, then to close, each with a bound.

A hung case gave no figure
   With the planted fault ``tests/faults/enable_before_cal_done.patch`` (``thr_en`` no longer gated by ``cal_done``) the ``back_to_back`` case never saw ``trig`` fall, and the bench's watchdog ended the run with ``$fatal``, so the script printed no figures and signoff could not tell a caught fault from a broken bench. A case that runs past 200 us now counts as one failed check and ends normally. With the fault the bench reads ``failures = 6`` and ``reset_unknowns = 2`` (the model's example parameters).

No fault was found in ``hesper_ctrl``, and the RTL is unchanged.
