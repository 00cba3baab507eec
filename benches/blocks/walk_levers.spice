Timing path: walk levers with ideal elements (zero in the timing copy, load capacitance)
* Ideal, noiseless experiments, not circuits: they bound what a lever can give.
* tz: time constant of a zero added to each timing copy, as tz times the derivative
*     of the pin current injected at the loads (0.72 and 0.90, the copies' gains),
*     with a 0.5 ns pole; tz = 0 leaves the channel as it is.
* dcl: capacitance added to each load node (negative values are allowed down to
*     about -0.2p). Walk and load-crossing spread as in benches/walk.spice at 160
*     and 240 pC. Run from the project root with a corner header in front.
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0 tz=0 dcl=0
itest cathode anode dc 0
xsipm anp cnp sipm q1={qpe} t1=20n

* Pins through zero-volt probes, sensed into noiseless 1 ohm resistors
vpa anp anode 0
vpc cathode cnp 0
fsa 0 sna vpa 1
rsa sna 0 1 noisy=0
fsc 0 snc vpc 1
rsc snc 0 1 noisy=0
* Differentiators: the capacitor current is tz times the slope of the pin current
eza za1 0 sna 0 1
rza za1 za2 {0.5n/max(tz,1e-12)} noisy=0
cza za2 za3 {max(tz,1e-15)}
vza za3 0 0
fza xdut.tim_a 0 vza {0.72*(tz>0)}
ezc zc1 0 snc 0 1
rzc zc1 zc2 {0.5n/max(tz,1e-12)} noisy=0
czc zc2 zc3 {max(tz,1e-15)}
vzc zc3 0 0
fzc 0 xdut.tim_c vzc {0.90*(tz>0)}
* Load capacitance
cla xdut.tim_a 0 {dcl}
clc xdut.tim_c 0 {dcl}

.control
.include benches/common/trim_search.ctl
alterparam code = $code
alterparam qpe = 160f
reset
destroy all
tran 0.1n 80n 0 0.1n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=80n
let level = vbase + 0.5 * (vtop - vbase)
set level = "$&level"
alterparam thr = 1
alterparam hyst = 1
foreach q 160p 240p
  alterparam qpe = $q
  reset
  destroy all
  tran 10p 24n 0 10p
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  meas tran ttrig when v(trig)=v(half) rise=1
  meas tran tload when vload=$level rise=1
  let trig_delay = ttrig - 20n
  let load_delay = tload - 20n
  print trig_delay load_delay
end
.endc
