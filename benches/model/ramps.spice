Hesper-Trim model runs: comparator delay on ramps and hysteresis
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param rate=0 span=1u

* Quiet pins: no test current, a quiet SiPM
itest cathode anode dc 0
xsipm anode cathode sipm

* Differential ramp into the loads from 1 ns, rising at rate (A/s) up to span,
* then falling back to zero at the same rate
iramp_c 0 xdut.tim_c pwl(0 0 1n 0 {1n+span} {rate*span} {1n+2*span} 0)
iramp_a xdut.tim_a 0 pwl(0 0 1n 0 {1n+span} {rate*span} {1n+2*span} 0)

.control
* Trimmed code from the model bench's own search run
set trimmed = $code

* Comparator on ramps into the loads, threshold and hysteresis on, written
* out for the fit of its delay
alterparam code = $trimmed
alterparam thr = 1
alterparam hyst = 1
alterparam rst = 0
alterparam span = 20n
foreach rate 150 500 1500 5000
  alterparam rate = $rate
  reset
  destroy all
  delete all
  stop when v(trig) > 0.95
  option reltol=1e-4
  tran 10p 20n 0 10p
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  let output = v(trig) - v(half)
  wrdata ramp$rate vload output
end

* Hysteresis on a slow ramp: the source steers into the loads once trig is
* high, so it shows as a step of the load difference
alterparam rate = 15
alterparam span = 100n
reset
destroy all
option reltol=1e-4
delete all
tran 0.2n 100n 0 0.2n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
let output = v(trig) - v(half)
wrdata hysteresis vload output
.endc
