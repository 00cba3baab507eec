Integrator OTA loop gain, integrate, hold and reset states

.param gate=1 rst=0 vac=1 iac=0

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iota vdd ib_ota dc 10u
iaux vdd ib_aux dc 10u

* Reference, the bias block's divider and 12 pF filter
xrv1 vdd rt1 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv2 rt1 rt2 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv3 rt2 rt3 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv4 rt3 rt4 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv5 rt4 rt5 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv6 rt5 rt6 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv7 rt6 vref 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv8 vref rb1 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv9 rb1 rb2 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv10 rb2 rb3 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv11 rb3 rb4 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv12 rb4 rb5 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv13 rb5 rb6 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv14 rb6 rb7 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv15 rb7 rb8 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv16 rb8 rb9 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv17 rb9 rb10 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv18 rb10 rb11 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv19 rb11 rb12 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv20 rb12 0 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xcvref vref 0 cap_cmim w=90e-6 l=90e-6 m=1

* Controls, static per state
vgate gate_src 0 {gate*vdd}
rgate gate_src int_gate 100
vrst rst_src 0 {rst*vdd}
rrst rst_src int_rst 100

* Energy source stand-in
* Its output resistance is left out because an integrator has no DC operating point with it.
iener 0 iin dc 0
cener iin 0 0.3p

* Loop, broken at the OTA output
xota vdd 0 vref vg ota_out ib_ota ota
vprobe vint ota_out dc 0 ac {vac}
iprobe 0 vint dc 0 ac {iac}
xint vdd 0 iin vref vg vint ib_aux int_gate int_rst integrator
csampler vint 0 1p

* Operating point with the reset switch open
* An integrator has no DC solution of its own, so 1 Gohm across C_f holds vint near vref. Its pole lies at 13 Hz, far below crossover.
rhold vg vint 1g

.control
set num_threads=1

* Inject voltage, then current, in each state
alterparam gate=1
alterparam rst=0
reset
ac dec 20 1 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 10g

alterparam gate=0
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 10g

alterparam rst=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 10g

* Combine each pair into the loop gain
setplot ac2
let t_integrate = 1/(2*(-ac1.i(vprobe)*v(ota_out) + ac1.v(ota_out)*i(vprobe)) - ac1.v(ota_out) + i(vprobe)) - 1
let mag_integrate = mag(t_integrate)
let ph_integrate = 180/pi*cph(t_integrate)
meas ac ugf_integrate_hz when mag_integrate=1 fall=1
meas ac ph_cross_integrate find ph_integrate at=ugf_integrate_hz
let pm_integrate = 180 + ph_cross_integrate

setplot ac4
let t_hold = 1/(2*(-ac3.i(vprobe)*v(ota_out) + ac3.v(ota_out)*i(vprobe)) - ac3.v(ota_out) + i(vprobe)) - 1
let mag_hold = mag(t_hold)
let ph_hold = 180/pi*cph(t_hold)
meas ac ugf_hold_hz when mag_hold=1 fall=1
meas ac ph_cross_hold find ph_hold at=ugf_hold_hz
let pm_hold = 180 + ph_cross_hold

setplot ac6
let t_reset = 1/(2*(-ac5.i(vprobe)*v(ota_out) + ac5.v(ota_out)*i(vprobe)) - ac5.v(ota_out) + i(vprobe)) - 1
let mag_reset = mag(t_reset)
let ph_reset = 180/pi*cph(t_reset)
meas ac ugf_reset_hz when mag_reset=1 fall=1
meas ac ph_cross_reset find ph_reset at=ugf_reset_hz
let pm_reset = 180 + ph_cross_reset
let dc_gain = db(mag_reset[0])

* Report the worse state
let pm_worst = min(min(ac2.pm_integrate, ac4.pm_hold), pm_reset)
echo "pm_integrate_deg = $&ac2.pm_integrate"
echo "ugf_integrate_hz = $&ac2.ugf_integrate_hz"
echo "pm_hold_deg = $&ac4.pm_hold"
echo "ugf_hold_hz = $&ac4.ugf_hold_hz"
echo "pm_reset_deg = $&pm_reset"
echo "ugf_reset_hz = $&ugf_reset_hz"
echo "dc_gain_db = $&dc_gain"
echo "phase_margin_deg = $&pm_worst"
.endc
.end
