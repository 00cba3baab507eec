Hesper-Trim trim DAC scale in photoelectrons
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0

xsipm anode cathode sipm q1={qpe} t1=20n

.control
* Load difference at both ends of the code, at mid code and one step either side
foreach value 0 31 32 33 63
  alter vcode dc = $value
  destroy all
  op
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  set level_$value = "$&vload"
end

* Threshold current at mid code
alter vcode dc = 32
alter vthr dc = 1
destroy all
op
let vload = v(xdut.tim_c) - v(xdut.tim_a)
set level_thr = "$&vload"

* One photoelectron at mid code, less the quiet run from the same start. The
* first steps of a transient move the loads by up to 45 mV at some corners,
* and that excursion would otherwise add to the peak.
reset
destroy all
tran 0.1n 80n 0 0.1n
linearize v(xdut.tim_c) v(xdut.tim_a)
let vquiet = v(xdut.tim_c) - v(xdut.tim_a)
set quiet = $curplot
alterparam qpe = 160f
reset
tran 0.1n 80n 0 0.1n
linearize v(xdut.tim_c) v(xdut.tim_a)
let vload = v(xdut.tim_c) - v(xdut.tim_a) - {$quiet}.vquiet
meas tran vpe max vload from=20n to=80n

* Figures in photoelectrons
let lsb_pe = ($level_63 - $level_0) / 63 / vpe
let lsb_mid_pe = ($level_33 - $level_31) / 2 / vpe
let threshold_pe = ($level_32 - $level_thr) / vpe
let range_low_pe = ($level_32 - $level_0) / vpe
let range_high_pe = ($level_63 - $level_32) / vpe
print lsb_pe lsb_mid_pe threshold_pe range_low_pe range_high_pe
.endc
