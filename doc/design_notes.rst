Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulations at tt unless a corner is named.

Front end
---------

Reference mirror ratio
   The 45:1 mirrors that feed the mA reference branches gave 586 uA instead of 450 uA. The drain-source step between the diode and its copy moves an L = 2 um NMOS by about 2.3 % per 100 mV. The ratios were trimmed at tt, so the branch current still moves over corners.

Quiet residue at the loads
   The standing current I_s is the difference of a 1.8 mA and a 1.7 mA source, so a 27 mV drain mismatch between the two gave 18 uA at ``tim_a`` and 10 uA at ``tim_c``. Each reference now holds its drain at the level of the node its copies drive, through a low-voltage cascode, and the subtraction ratio was set at tt. About 2 uA of systematic residue is left.

Slow booster
   Each common gate is regulated by a booster of 10 uA with a 12 pF dominant pole. It slews slowly after a large pulse, so only 69 % of the charge of 200 pC reached ``ener`` within 400 ns, and in the channel the timing copy came back above the threshold 530 ns after onset, giving a second ``trig`` edge.

Timing path
-----------

Hysteresis twice too large
   Scaling the hysteresis source down from a 0.5 um diode gave 1.5 uA instead of 0.67 uA. The source was lengthened to 5 um, which gives 0.215 V_pe.

Load pole at 60 MHz
   With 8.3 kohm loads the node carried 0.32 pF, mostly the input pair's gate and Miller capacitance. The pair was shrunk to 16/0.6 um and the loads cut to 6.6 kohm, which gives 75 MHz with the DAC switches.

Delay change
   With the threshold current on, the quiet input sits 0.5 V_pe below the trip, so the second stage slews from its rail and the delay changed by 28 to 30 ps from 160 to 240 pC. More current in the preamplifier (120 uA) and second stage (80 uA) brought it to 25.7 ps at tt.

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

Channel and benches
-------------------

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
