Comparator DC transfer, offset and hysteresis

.param hyst=0 code=32 q=160f t1=20n ipe=1.42u

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecap vdd 0 100p
ibiascmp vdd ibc 10u
ibiasdac vdd ibd 10u
bmid mid 0 v=v(vdd)/2
blow low 0 v=0.1*v(vdd)
bhigh high 0 v=0.9*v(vdd)

* comparator and trim DAC
xcmp vdd 0 inp inn ibc hyst_en cmp_rst trig comparator
xdac vdd 0 inp inn ibd t5 t4 t3 t2 t1 t0 thr_en trim_dac
ctrig trig 0 10f

* front-end output stand-in
cfrontp inp 0 0.15p
cfrontn inn 0 0.15p
rfrontp inp 0 2meg
rfrontn inn 0 2meg

* differential test current, sw in uA a branch
vsweep sw 0 0
gtestp 0 inp sw 0 1e-6
gtestn inn 0 sw 0 1e-6

* single-photoelectron pulse after the input pole
* Set ipe to the front end's single-photoelectron peak a branch at tt.
* The shape node peaks at 1.822 mV for 160 fC.
bshape 0 shape i={q}/31n*(exp(-max(time-{t1},0)/38n)-exp(-max(time-{t1},0)/7n))
rshape shape 0 1k
cshape shape 0 25p
bpulsep 0 inp i={ipe/1.822m}*max(v(shape),0)*(1-exp(-max(v(vdd)-v(inp),0)/50m))
bpulsen inn 0 i={ipe/1.822m}*max(v(shape),0)*(1-exp(-max(v(inn),0)/50m))

* controls through their source impedance
vhyst hyst_s 0 {hyst*vdd}
rhyst hyst_s hyst_en 1k
vrst rst_s 0 0
rrst rst_s cmp_rst 1k
vthr thr_s 0 0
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

* single-photoelectron peak at the loads
echo "cmp_dc: single-photoelectron transient"
tran 0.1n 120n
let vdiff = v(inp) - v(inn)
meas tran vbase find vdiff at=18n
meas tran vpeak max vdiff from=20n to=120n
let vpe = vpeak - vbase
set vpe = "$&vpe"

* transfer without hysteresis
echo "cmp_dc: sweep without hysteresis"
dc vsweep -3 3 0.002
let vdiff = v(inp) - v(inn)
meas dc trip_ua when v(trig)=v(mid) rise=1
meas dc offset_v find vdiff when v(trig)=v(mid) rise=1
meas dc edge_low when v(trig)=v(low) rise=1
meas dc edge_high when v(trig)=v(high) rise=1
meas dc vminus find vdiff at=-1
meas dc vplus find vdiff at=1
let zt = (vplus - vminus)/2e-6
let ipe = $vpe/zt*1e6
let width = (edge_high - edge_low)*1e3
set zt = "$&zt"
set ipe = "$&ipe"
set trip = "$&trip_ua"
set offset = "$&offset_v"
set width = "$&width"

* hysteresis, up then down
echo "cmp_dc: sweeps with hysteresis, up then down"
alterparam hyst=1
reset
dc vsweep -3 3 0.002
meas dc rise_ua when v(trig)=v(mid) rise=1
set rise = "$&rise_ua"
dc vsweep 3 -3 -0.002
meas dc fall_ua when v(trig)=v(mid) fall=1
set fall = "$&fall_ua"

* report
echo "cmp_dc: figures"
let out = $vpe*1e3
echo "vpe_mv = $&out"
let out = $zt/2e3
echo "rload_kohm = $&out"
echo "ipe_ua = $ipe"
let out = $trip/$ipe
echo "trip_pe = $&out"
let out = $offset*1e3
echo "offset_mv = $&out"
let out = $offset/$vpe
echo "offset_pe = $&out"
echo "transition_na = $width"
let out = $rise/$ipe
echo "hyst_rise_pe = $&out"
let out = $fall/$ipe
echo "hyst_fall_pe = $&out"
let out = ($rise - $fall)/$ipe
echo "hysteresis_pe = $&out"
.endc
.end
