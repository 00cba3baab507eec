Hesper-Trim input-referred threshold, trimmed and untrimmed
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0

* Differential test current into the anode pin and out of the cathode pin
itest cathode anode dc 0
xsipm anode cathode sipm q1={qpe} t1=20n

.control
.include benches/common/trim_search.ctl

* Scale: DC transimpedance from the pins, peak of one photoelectron
destroy all
dc itest -1u 1u 1u
let vload = v(xdut.tim_c) - v(xdut.tim_a)
let zdc = (vload[2] - vload[0]) / 2u
set zdc = "$&zdc"
alterparam qpe = 160f
reset
destroy all
tran 0.1n 80n 0 0.1n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=80n
let vpe = vtop - vbase
let ipe = vpe / $zdc
print vpe ipe
set ipe = "$&ipe"

* Trimmed threshold at the searched code, threshold current on and hysteresis
* off, which leaves the rising trip where it is
alterparam qpe = 0
alterparam code = $code
alterparam thr = 1
reset
.include benches/common/trip.ctl
let trimmed_pe = $trip / $ipe
print trimmed_pe

* Untrimmed threshold at code 32, threshold current off
alter vcode dc = 32
alter vthr dc = 0
.include benches/common/trip.ctl
let untrimmed_pe = $trip / $ipe
print untrimmed_pe
.endc
