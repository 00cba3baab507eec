Hesper-Trim time walk from 160 to 240 pC
.include benches/sipm.spice
.include spice/hesper_trim.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 thr=0 hyst=0 qpe=0

* Supply, reference and a mid-supply level for the trip
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2
iref 0 iref_pin dc 10u
rref iref_pin 0 100meg
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* Differential test current: into the anode pin, out of the cathode pin
itest cathode anode dc 0
xsipm anode cathode sipm q1={qpe} t1=20n

* Control levels through their drivers
v5 s5 0 {vdd*b5}
v4 s4 0 {vdd*b4}
v3 s3 0 {vdd*b3}
v2 s2 0 {vdd*b2}
v1 s1 0 {vdd*b1}
v0 s0 0 {vdd*b0}
vthr sthr 0 {vdd*thr}
vhyst shyst 0 {vdd*hyst}
vrst srst 0 0
vgate sgate 0 0
vintrst sintrst 0 {vdd}
r5 s5 t5 500
r4 s4 t4 500
r3 s3 t3 500
r2 s2 t2 500
r1 s1 t1 500
r0 s0 t0 500
rthr sthr thr_en 500
rhyst shyst hyst_en 500
rrst srst cmp_rst 500
rgate sgate int_gate 500
rintrst sintrst int_rst 500

xdut vdd 0 anode cathode iref_pin trig vint t5 t4 t3 t2 t1 t0 thr_en hyst_en cmp_rst int_gate int_rst hesper_trim
ctrig trig 0 10f
cvint vint 0 1p

.control
* Drop the last analysis before each new one, so a failed analysis leaves
* no old vectors for the measures to read
* Search the code with the input quiet, threshold and hysteresis off
foreach k 4 3 2 1 0
  alterparam b$k = 0
end
alterparam b5 = 0
foreach k 5 4 3 2 1 0
  alterparam b$k = 1
  reset
  destroy all
  op
  if v(trig) gt v(half)
    alterparam b$k = 0
  end
end
reset
destroy all
op
let code = 32*(v(t5) gt v(half)) + 16*(v(t4) gt v(half)) + 8*(v(t3) gt v(half)) + 4*(v(t2) gt v(half)) + 2*(v(t1) gt v(half)) + (v(t0) gt v(half))
print code

* Threshold level at the loads from one photoelectron
alterparam qpe = 160f
reset
destroy all
tran 50p 150n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=150n
let level = vbase + 0.5 * (vtop - vbase)
set level = "$&level"

* Delay of trig and of the load crossing at each charge
alterparam thr = 1
alterparam hyst = 1
foreach q 160p 180p 200p 220p 240p
  alterparam qpe = $q
  reset
  destroy all
  tran 10p 30n 0 10p
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  meas tran ttrig when v(trig)=v(half) rise=1
  meas tran tload when vload=$level rise=1
  let trig_delay = ttrig - 20n
  let load_delay = tload - 20n
  print trig_delay load_delay
end
.endc
