Hesper-Trim single-photoelectron SNR at the comparator input
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0

* Differential test current as the noise input, and the SiPM
itest cathode anode dc 0 ac 1
xsipm anode cathode sipm q1={qpe} t1=20n

.control
* Noise at the comparator input, quiet channel at code 32, threshold current
* on, comparator held in reset so that it sits in one state and cannot kick
* the loads in the transient
alterparam thr = 1
alterparam rst = 1
reset
destroy all
noise v(xdut.tim_c, xdut.tim_a) itest dec 20 1k 10g 1
let noise_rms = noise2.onoise_total
set noise_rms = "$&noise_rms"

* Noise below 1 MHz, which stays nearly the same over the 15 samples of one
* bit's vote (about 0.9 us), so the vote does not average it
noise v(xdut.tim_c, xdut.tim_a) itest dec 20 1k 1meg 1
let slow_noise = noise4.onoise_total
set slow_noise = "$&slow_noise"

* Keep each device's integrated noise for the split by block
setplot noise2
print all > noise_parts.txt

* Peak of one photoelectron and the slope at half of it
alterparam qpe = 160f
reset
destroy all
* Solve the transient to a reltol of 1e-4. At 1e-3 its first steps can leave
* a pin 0.8 mV off, and the couplings turn that into a load excursion of up to
* 0.1 V that lasts 80 ns.
option reltol=1e-4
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
let slow_noise_uv = $slow_noise * 1e6
print snr_db noise_uv vpe_mv jitter_ps slow_noise_uv
.endc
