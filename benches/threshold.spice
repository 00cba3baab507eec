Hesper-Trim input-referred threshold, trimmed and untrimmed
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice

* Differential test current into the anode pin and out of the cathode pin,
* and a photoelectron 300 ns into the transient, which DC analyses do not see
itest cathode anode dc 0
xsipm anode cathode sipm q1=160f t1=300n

.control
* Untrimmed threshold at code 32, threshold current off, to within one coarse
* step: it is only reported beside the trimmed spread, and a 0.5 uA step
* (about 0.3 photoelectron) is small against its sigma of about 1.5
alter vcode dc = 32
alter vthr dc = 0
alter vhyst dc = 0
.include benches/common/trip_coarse.ctl
set untrimmed_trip = $trip

* DC transimpedance from the pins, and the peak of one photoelectron with the
* comparator held in reset, so that its output cannot kick the loads
alter itest dc = 0
alter vrstsel dc = 1
destroy all
* Wait 300 ns before the photoelectron. The first steps of the transient leave
* the 100 nF couplings a little off their DC charge, within reltol of the 30 V
* bias, and the loads can swing by up to 0.5 V before they settle. Take the
* baseline's slope over the last 20 ns before the photoelectron out of its peak.
option reltol=1e-4
tran 0.5n 360n 0 2n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=299n
meas tran vearly find vload at=279n
let drift = (vbase - vearly) / 20n
let vnet = vload - vbase - drift * (time - 299n)
meas tran vpe max vnet from=300n to=360n
let ipe = vpe / $zdc
print ipe
set ipe = "$&ipe"
alter vrstsel dc = 0
let untrimmed_pe = $untrimmed_trip / $ipe
print untrimmed_pe

* Trim search, then the trimmed threshold with the threshold current on and
* hysteresis off, which leaves the rising trip where it is
.include benches/common/trim_search.ctl
alter vthr dc = 1
.include benches/common/trip_coarse.ctl
.include benches/common/trip_fine.ctl
let trimmed_pe = $trip / $ipe
print trimmed_pe
.endc
