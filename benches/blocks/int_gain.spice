OTA open-loop gain at the bottom of the integrator swing

.param vout_target=0.3

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iota vdd ib_ota dc 10u

* Input at the reference level
vcm inp 0 dc {0.65*vdd} ac 1

* Servo holds the output at the target and opens the loop above a few mHz
xota vdd 0 inp inn out ib_ota ota
vlevel shifted out dc {0.65*vdd - vout_target}
rservo shifted inn 1g
cservo inn 0 1
csampler out 0 1p

.control
set num_threads=1

* Run at the bottom of the swing, then at the reset level
op
echo "vout_bottom_v = $&v(out)"
ac dec 5 1 1k
meas ac gain_bottom find vdb(out) at=10
echo "ota_gain_bottom_db = $&gain_bottom"

alterparam vout_target = 0.78
reset
ac dec 5 1 1k
meas ac gain_top find vdb(out) at=10
echo "ota_gain_reset_db = $&gain_top"
.endc
.end
