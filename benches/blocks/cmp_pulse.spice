Comparator delay, reset and supply current

.param code=32 q=160f t1=30n arm=1 hyst=1 ipe=1.42u

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecap vdd 0 100p
vmetercmp vdd vddcmp 0
vmeterdac vdd vdddac 0
ibiascmp vdd ibc 10u
ibiasdac vdd ibd 10u
bmid mid 0 v=v(vdd)/2

* comparator and trim DAC
xcmp vddcmp 0 inp inn ibc hyst_en cmp_rst trig comparator
xdac vdddac 0 inp inn ibd t5 t4 t3 t2 t1 t0 thr_en trim_dac
ctrig trig 0 10f

* front-end output stand-in
cfrontp inp 0 0.15p
cfrontn inn 0 0.15p
rfrontp inp 0 2meg
rfrontn inn 0 2meg

* differential test current, sw in uA a branch
vsweep sw 0 0 ac 1
gtestp 0 inp sw 0 1e-6
gtestn inn 0 sw 0 1e-6

* photoelectron pulse after the input pole
* Set ipe to the front end's single-photoelectron peak a branch at tt.
* The shape node peaks at 1.822 mV for 160 fC.
* The copies lose their current near the rails, as the real timing mirrors do.
bshape 0 shape i={q}/31n*(exp(-max(time-{t1},0)/38n)-exp(-max(time-{t1},0)/7n))
rshape shape 0 1k
cshape shape 0 25p
bpulsep 0 inp i={ipe/1.822m}*max(v(shape),0)*(1-exp(-max(v(vdd)-v(inp),0)/50m))
bpulsen inn 0 i={ipe/1.822m}*max(v(shape),0)*(1-exp(-max(v(inn),0)/50m))

* controls, reset at start and once during the single-photoelectron pulse
vhyst hyst_s 0 {hyst*vdd}
rhyst hyst_s hyst_en 1k
vrst rst_s 0 pwl(0 {arm*vdd} 10n {arm*vdd} 10.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)
rrst rst_s cmp_rst 1k
vthr thr_s 0 {vdd}
rthr thr_s thr_en 1k
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k

.control
set num_threads=1

* load pole
echo "cmp_pulse: load pole"
ac dec 40 1meg 10g
let zdiff = mag(v(inp) - v(inn))
let zlow = zdiff*0 + zdiff[0]/sqrt(2)
meas ac pole_hz when zdiff=zlow fall=1
set pole = "$&pole_hz"

* comparator trip with the threshold current, hysteresis off
echo "cmp_pulse: DC trip"
alterparam q=0
alterparam arm=0
alterparam hyst=0
reset
dc vsweep -3 3 0.002
let vdiff = v(inp) - v(inn)
meas dc vtrip find vdiff when v(trig)=v(mid) rise=1
set vtrip = "$&vtrip"

* single photoelectron, quiet current and reset
echo "cmp_pulse: single photoelectron with a reset during the pulse"
alterparam q=160f
alterparam arm=1
alterparam hyst=1
reset
tran 0.05n 160n
let vdiff = v(inp) - v(inn)
let vtripvec = vdiff*0 + $vtrip
meas tran icmp avg i(vmetercmp) from=18n to=28n
meas tran idac avg i(vmeterdac) from=18n to=28n
meas tran cross1 when vdiff=vtripvec rise=1
meas tran edge1 when v(trig)=v(mid) rise=1
meas tran trigreset find v(trig) at=108n
meas tran edge2 when v(trig)=v(mid) rise=2
meas tran resetfall when v(trig)=v(mid) fall=1
set cross1 = "$&cross1"
set edge1 = "$&edge1"
set edge2 = "$&edge2"
set resetfall = "$&resetfall"
set trigreset = "$&trigreset"
set icmp = "$&icmp"
set idac = "$&idac"

* large pulses
echo "cmp_pulse: 160 pC"
alterparam q=160p
reset
tran 0.01n 45n
let vdiff = v(inp) - v(inn)
let vtripvec = vdiff*0 + $vtrip
meas tran cross160 when vdiff=vtripvec rise=1
meas tran edge160 when v(trig)=v(mid) rise=1
set cross160 = "$&cross160"
set edge160 = "$&edge160"

echo "cmp_pulse: 240 pC"
alterparam q=240p
reset
tran 0.01n 45n
let vdiff = v(inp) - v(inn)
let vtripvec = vdiff*0 + $vtrip
meas tran cross240 when vdiff=vtripvec rise=1
meas tran edge240 when v(trig)=v(mid) rise=1
set cross240 = "$&cross240"
set edge240 = "$&edge240"

* report
echo "cmp_pulse: figures"
let out = $pole/1e6
echo "load_pole_mhz = $&out"
let out = $vtrip*1e3
echo "trip_mv = $&out"
let out = ($edge1 - $cross1)*1e9
echo "delay_spe_ns = $&out"
let out = ($edge160 - $cross160)*1e12
echo "delay_160pc_ps = $&out"
let out = ($edge240 - $cross240)*1e12
echo "delay_240pc_ps = $&out"
let out = (($edge160 - $cross160) - ($edge240 - $cross240))*1e12
echo "delay_change_ps = $&out"
let out = ($cross160 - $cross240)*1e12
echo "load_crossing_spread_ps = $&out"
let out = ($resetfall - 100n)*1e12
echo "reset_to_trig_low_ps = $&out"
echo "trig_in_reset_v = $trigreset"
let out = ($edge2 - 110n)*1e9
echo "rearm_after_reset_ns = $&out"
let out = $icmp*1e6
echo "cmp_supply_ua = $&out"
let out = $idac*1e6
echo "dac_supply_ua = $&out"
.endc
.end
