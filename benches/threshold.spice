Hesper-Trim input-referred threshold, trimmed and untrimmed
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice

* Differential test current into the anode pin and out of the cathode pin,
* and a photoelectron 20 ns into the transient, which DC analyses do not see
itest cathode anode dc 0
xsipm anode cathode sipm q1=160f t1=20n

.control
* Untrimmed threshold at code 32, threshold current off
alter vcode dc = 32
alter vthr dc = 0
alter vhyst dc = 0
.include benches/common/trip.ctl
set untrimmed_trip = $trip

* DC transimpedance from the pins, and the peak of one photoelectron with the
* comparator held in reset, so that its output cannot kick the loads
alter itest dc = 0
alter vrstsel dc = 1
destroy all
* Solve the transient to a reltol of 1e-4. At 1e-3 its first steps can leave
* a pin 0.8 mV off, and the couplings turn that into a load excursion of up to
* 0.1 V that lasts 80 ns.
option reltol=1e-4
tran 0.5n 80n 0 0.5n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=80n
let vpe = vtop - vbase
let ipe = vpe / $zdc
print vpe ipe
set ipe = "$&ipe"
alter vrstsel dc = 0
let untrimmed_pe = $untrimmed_trip / $ipe
print untrimmed_pe

* Trim search, then the trimmed threshold with the threshold current on and
* hysteresis off, which leaves the rising trip where it is
.include benches/common/trim_search.ctl
alter vthr dc = 1
.include benches/common/trip.ctl
let trimmed_pe = $trip / $ipe
print trimmed_pe
.endc
