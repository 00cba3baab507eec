Hesper-Trim model runs: OTA gain at the bottom of the integrator swing
.param bottom=0.3 pull=0

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iota vdd ib_ota dc 10u

* Input at the reference level
vcm inp 0 dc {0.65*vdd} ac 1

* Servo holds the output at its level and opens the loop above a few mHz;
* pull takes the inverting input above the reference to find the swing's end
xota vdd 0 inp inn out ib_ota ota
vlevel shifted out dc {0.65*vdd - bottom}
rservo shifted inn 1g
cservo inn 0 1
vpull inn_pulled 0 dc {0.65*vdd + 0.1}
rpull inn_pulled inn {1g / (pull + 1e-9)}
cnext out 0 1p

.control
* Gain at the full-scale level of vint
alterparam bottom = $bottom
reset
op
echo "ota_out = $&v(out)"
ac dec 5 1 1k
meas ac gain find vdb(out) at=10
echo "ota_gain = $&gain"

* Lowest output with the inverting input pulled 0.1 V above the reference
alterparam pull = 1e6
reset
op
echo "ota_lowest = $&v(out)"
.endc
