Hesper-Trim time walk from 160 to 240 pC
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0

* Test current for the trim search, and the SiPM
itest cathode anode dc 0
xsipm anode cathode sipm q1={qpe} t1=20n

.control
.include benches/common/trim_search.ctl

* Threshold level at the loads from one photoelectron, with the comparator
* held in reset so that its output cannot kick the loads
alterparam code = $code
alterparam rst = 1
alterparam qpe = 160f
reset
destroy all
* Solve the transient to a reltol of 1e-4. At 1e-3 its first steps can leave
* a pin 0.8 mV off, and the couplings turn that into a load excursion of up to
* 0.1 V that lasts 80 ns. Nodes near 0 V are held to 10 uV, not the default
* 1 uV: at ff_cold a node there kept Newton at its ten-iteration limit at
* every step (115 s instead of 32 s for one charge, delays within 0.03 ps).
option reltol=1e-4 vntol=1e-5
tran 0.1n 80n 0 0.1n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=80n
let level = vbase + 0.5 * (vtop - vbase)
set level = "$&level"

* Delay of trig and of the load crossing at each charge, threshold and
* hysteresis on
alterparam rst = 0
alterparam thr = 1
alterparam hyst = 1
foreach q 160p 180p 200p 220p 240p
  alterparam qpe = $q
  reset
  destroy all
  option reltol=1e-4 vntol=1e-5
  tran 10p 30n 0 10p
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  meas tran ttrig when v(trig)=v(half) rise=1
  meas tran tload when vload=$level rise=1
  let trig_delay = ttrig - 20n
  let load_delay = tload - 20n
  print trig_delay load_delay
end
.endc
