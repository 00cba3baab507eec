Trim DAC steps, threshold current and supply current

.param thr=0 ipe=1.42u

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecap vdd 0 100p
ibiascmp vdd ibc 10u
ibiasdac vdd ibd 10u

* comparator and trim DAC, DAC outputs through meters
xcmp vdd 0 inp inn ibc hyst_en cmp_rst trig comparator
vmeterp inp dacp 0
vmetern inn dacn 0
xdac vdd 0 dacp dacn ibd t5 t4 t3 t2 t1 t0 thr_en trim_dac
ctrig trig 0 10f

* front-end output stand-in
cfrontp inp 0 0.15p
cfrontn inn 0 0.15p
rfrontp inp 0 2meg
rfrontn inn 0 2meg

* single-photoelectron pulse after the input pole
* Set ipe to the front end's single-photoelectron peak a branch at tt.
* The shape node peaks at 1.822 mV for 160 fC.
bshape 0 shape i=160f/31n*(exp(-max(time-20n,0)/38n)-exp(-max(time-20n,0)/7n))
rshape shape 0 1k
cshape shape 0 25p
bpulsep 0 inp i={ipe/1.822m}*max(v(shape),0)*(1-exp(-max(v(vdd)-v(inp),0)/50m))
bpulsen inn 0 i={ipe/1.822m}*max(v(shape),0)*(1-exp(-max(v(inn),0)/50m))

* code as a swept voltage, decoded into the six bits
vcode code 0 32
bt5 t5_s 0 v=v(vdd)*(floor((v(code)+0.25)/32)-2*floor((v(code)+0.25)/64))
bt4 t4_s 0 v=v(vdd)*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))
bt3 t3_s 0 v=v(vdd)*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))
bt2 t2_s 0 v=v(vdd)*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))
bt1 t1_s 0 v=v(vdd)*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))
bt0 t0_s 0 v=v(vdd)*(floor(v(code)+0.25)-2*floor((v(code)+0.25)/2))
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k

* other controls
vhyst hyst_en 0 0
vrst cmp_rst 0 0
vthr thr_s 0 {thr*vdd}
rthr thr_s thr_en 1k

.control
set num_threads=1

* single-photoelectron peak at code 32
echo "cmp_dac: single-photoelectron transient"
tran 0.1n 120n
let vdiff = v(inp) - v(inn)
meas tran vbase find vdiff at=18n
meas tran vpeak max vdiff from=20n to=120n
let vpe = vpeak - vbase
set vpe = "$&vpe"

* every code, threshold current off
echo "cmp_dac: code sweep"
dc vcode 0 63 1
let vdiff = v(inp) - v(inn)
let step = vdiff[1,63] - vdiff[0,62]
let lsb = (vdiff[63] - vdiff[0])/63
let dnl = step/lsb - 1
let ramp = vector(64)
let inl = vdiff - vdiff[0] - lsb*ramp
let zero = vdiff[32]
let idac = i(vmeterp) + i(vmetern)
let idac32 = idac[32]
let ibdac = v(ibd)
let ibcmp = v(ibc)
let vlow = v(inp)
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))/lsb
let span = vdiff[63] - vdiff[0]
let ibdac32 = ibdac[32]
let ibcmp32 = ibcmp[32]
let load32 = vlow[32]
set lsb = "$&lsb"
set dnlmax = "$&dnlmax"
set inlmax = "$&inlmax"
set zero = "$&zero"
set span = "$&span"
set idac = "$&idac32"
set ibdac = "$&ibdac32"
set ibcmp = "$&ibcmp32"
set load = "$&load32"

* threshold current at code 32
echo "cmp_dac: threshold current"
alterparam thr=1
reset
op
let vthr = v(inp) - v(inn)
let ithr = i(vmeterp) + i(vmetern)
set vthr = "$&vthr"
set ithr = "$&ithr"

* report
echo "cmp_dac: figures"
let out = $vpe*1e3
echo "vpe_mv = $&out"
let out = $lsb*1e3
echo "lsb_mv = $&out"
let out = $lsb/$vpe
echo "lsb_pe = $&out"
let out = $span/$vpe
echo "range_pe = $&out"
echo "dnl_lsb = $dnlmax"
echo "inl_lsb = $inlmax"
let out = $zero/$lsb
echo "code32_offset_lsb = $&out"
let out = ($zero - $vthr)/$vpe
echo "threshold_pe = $&out"
let out = ($ithr - $idac)*1e6
echo "threshold_ua = $&out"
let out = $idac*1e6
echo "dac_units_ua = $&out"
echo "ib_dac_v = $ibdac"
echo "ib_cmp_v = $ibcmp"
echo "load_node_v = $load"
.endc
.end
