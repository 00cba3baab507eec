Hesper-Trim front end at power-up
.include benches/sipm.spice
.include spice/hesper_trim.spice

* Supply and reference current come up together in 100 us; the operating point
* below takes their final values, the transient starts from zero
vsup vsupply 0 dc {vdd} pwl(0 0 100u {vdd})
rsup vsupply vdd 0.2

* Supply decoupling on the chip beside the channel, which the other benches
* leave out because their supply does not move
cdec vdd 0 1n
iref 0 iref_pin dc 10u pwl(0 0 100u 10u)
rref iref_pin 0 100meg
cref iref_pin 0 1p

* Control inputs at the logic's reset levels, following the supply: mid code,
* enables low, comparator and integrator held in reset
bhigh shigh 0 v = v(vdd)
vlow slow 0 0
r5 shigh t5 500
r4 slow t4 500
r3 slow t3 500
r2 slow t2 500
r1 slow t1 500
r0 slow t0 500
rthr slow thr_en 500
rhyst slow hyst_en 500
rrst shigh cmp_rst 500
rgate slow int_gate 500
rintrst shigh int_rst 500

* SiPM biased before the chip is powered, and the channel with its next-stage loads
xsipm anode cathode sipm
xdut vdd 0 anode cathode iref_pin trig vint t5 t4 t3 t2 t1 t0 thr_en hyst_en cmp_rst int_gate int_rst hesper_trim
ctrig trig 0 10f
cvint vint 0 1p

.control
* Quiet load difference at the intended operating point
op
let settled = v(xdut.tim_c) - v(xdut.tim_a)
set settled = "$&settled"

* Power up and wait 6 ms, the earliest reset release, for the couplings. The
* cathode side snaps out of its low state near 0.55 V and the integrator's OTA
* comes alive near 0.69 V, each within a fraction of a microsecond. With
* trapezoidal steps of up to 1 us these stop the run with "timestep too small"
* at ss_cold and ff_cold, while 0.02 us steps pass through them, so Gear
* integration is used, which keeps the 1 us steps. At the default reltol of
* 1e-3 the ss_cold run still stopped at the cathode's snap for some orders of
* the extracted netlist's lines (one in four, which Magic does not keep from
* one build to the next); at 1e-4 it passed in nine orders of nine.
option method=gear reltol=1e-4
tran 10n 6m 0 1u
meas tran load_a find v(xdut.tim_a) at=6m
meas tran load_c find v(xdut.tim_c) at=6m
let startup_load_mv = (load_c - load_a) * 1e3
let settled_load_mv = $settled * 1e3
let startup_error_mv = abs(startup_load_mv - settled_load_mv)
print settled_load_mv startup_load_mv startup_error_mv
.endc
.end
