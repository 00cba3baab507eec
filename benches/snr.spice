Hesper-Trim single-photoelectron SNR at the comparator input
.include benches/sipm.spice
.include spice/hesper_trim.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 thr=1 hyst=0 qpe=0

* Supply, reference and a mid-supply level for the trip
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2
iref 0 iref_pin dc 10u
rref iref_pin 0 100meg
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* Differential test current: into the anode pin, out of the cathode pin
itest cathode anode dc 0 ac 1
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
* Noise at the comparator input, quiet channel at code 32
destroy all
noise v(xdut.tim_c, xdut.tim_a) itest dec 20 1k 10g
let noise_rms = noise2.onoise_total
set noise_rms = "$&noise_rms"

* Peak of one photoelectron and the slope at half of it
alterparam qpe = 160f
reset
destroy all
tran 50p 150n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=150n
let vpe = vtop - vbase
let level = vbase + 0.5 * vpe
set level = "$&level"
meas tran tcross when vload=$level rise=1
let slope = deriv(vload)
meas tran slope_at find slope at=tcross
let snr_db = 20 * log10(vpe / $noise_rms)
let noise_uv = $noise_rms * 1e6
let vpe_mv = vpe * 1e3
let jitter_ps = $noise_rms / slope_at * 1e12
print snr_db noise_uv vpe_mv jitter_ps
.endc
