Hesper-Trim model runs: DAC, comparator trip and front-end transfer
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice

* Test current at the pins, a quiet SiPM, and a source beside its photocurrent
itest cathode anode dc 0
xsipm anode cathode sipm
iac xsipm.k xsipm.a dc 0 ac 1

.control
* Trimmed code from the model bench's own search run
alter vcode dc = $code
echo "code = $code"
set trimmed = $code

* Quiet load difference at the trimmed code, threshold off and on, and at
* codes 0, 32 and 63 with the threshold off
foreach setting 0 1
  alter vthr dc = $setting
  destroy all
  op
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  echo "quiet_thr$setting = $&vload"
end
alter vthr dc = 0

* The code next to the trimmed one, for the DAC step where the search ended
let next = $trimmed + 1 - 2 * ($trimmed gt 62)
set next = "$&next"
alter vcode dc = $next
destroy all
op
let vload = v(xdut.tim_c) - v(xdut.tim_a)
echo "next_code = $next"
echo "quiet_next = $&vload"
foreach trial 0 32 63
  alter vcode dc = $trial
  destroy all
  op
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  echo "quiet_code$trial = $&vload"
end
alter vcode dc = $trimmed

* Load difference at the comparator's rising trip, threshold off and on:
* a coarse sweep, then a fine one across its crossing
foreach setting 0 1
  alter vthr dc = $setting
  destroy all
  dc itest -4u 4u 0.1u
  meas dc coarse when v(trig)=v(half) rise=1
  let low = coarse - 0.1u
  let high = coarse + 0.1u
  set low = "$&low"
  set high = "$&high"
  destroy all
  dc itest $low $high 2n
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  meas dc at_trip find vload when v(trig)=v(half) rise=1
  echo "trip_thr$setting = $&at_trip"
  set trip_on = "$&at_trip"
end

* Transfer from the photocurrent to the loads, threshold on, comparator held
* in reset as in the walk bench's level run
alter vthr dc = 1
alter vrstsel dc = 1
destroy all
ac dec 20 100k 5g
let vload = v(xdut.tim_c) - v(xdut.tim_a)
let magnitude = abs(vload)
let phase = 180 / pi * cph(vload)
wrdata transfer magnitude phase
.endc
