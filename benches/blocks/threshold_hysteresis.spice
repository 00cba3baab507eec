Rising trip with hysteresis off and on, nominal devices
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0 ramp_low=0 ramp_high=0

* Test current: a DC value, plus a slow ramp for the transient
itest cathode anode dc 0 pwl(0 {ramp_low} 2u {ramp_low} 22u {ramp_high})
xsipm anode cathode sipm q1={qpe} t1=20n

.control
.include benches/common/trim_search.ctl

* Rising trip on operating points, threshold current on, hysteresis off
alter vthr dc = 1
.include benches/common/trip_coarse.ctl
.include benches/common/trip_fine.ctl
set trip_off = $trip
echo "trip_off_ua = $trip_off"

* Same trip on a slow ramp with hysteresis on, from 0.3 uA below to 0.1 uA above
let ramp_low = $trip_off - 0.3u
let ramp_high = $trip_off + 0.1u
set ramp_low = "$&ramp_low"
set ramp_high = "$&ramp_high"
alterparam code = $code
alterparam thr = 1
alterparam hyst = 1
alterparam ramp_low = $ramp_low
alterparam ramp_high = $ramp_high
reset
destroy all
save v(trig) v(half)
tran 20n 22u 0 20n
meas tran fired_at when v(trig)=v(half) rise=1
let trip_on = $ramp_low + (fired_at - 2u) / 20u * ($ramp_high - $ramp_low)
let shift_na = (trip_on - $trip_off) * 1e9
print shift_na
.endc
