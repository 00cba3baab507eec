Hesper-Trim start-up search against an exhaustive code sweep
.include benches/sipm.spice
.include spice/hesper_trim.spice

* Supply through its source resistance
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2

* Reference current, high-impedance source
iref 0 iref_pin dc 10u
rref iref_pin 0 100meg
cref iref_pin 0 1p
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* Reset and configuration from their drivers
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd})
rrst rst_src rst_n 1k
vcfg cfg_src 0 {vdd}
rcfgt cfg_src cfg_thr 1k
rcfgh cfg_src cfg_hyst 1k

* Cathode coupling short of its settled charge by vdef at the start: 0 is
* settled, 30 V is a bias switched on at power-up, 30 V x exp(-6) = 74 mV is
* 6 ms after it
.param vdef=0 trel=100n
xsipm anode cathode sipm
.ic v(xsipm.kt)={30-vdef}
vtrel ntrel 0 {trel}
rtrel ntrel 0 1meg

* Channel with its next-stage loads
xdut vdd 0 anode cathode iref_pin trig vint t5 t4 t3 t2 t1 t0 thr_en hyst_en cmp_rst int_gate int_rst hesper_trim
ctrig trig 0 10f
cvint vint 0 1p

* Search and sweep logic in Icarus, behind bridges with real edges and a driver impedance
* One switching level at half the supply: a comparator that sits at its trip
* can leave trig between two levels, which a bridge with a band reads as
* unknown, and the unknown then stays in the vote's counters, while a real
* synchroniser settles to one level or the other
aadc [rst_n trig] [drst dtrig] adc
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acal [drst dtrig] [d5 d4 d3 d2 d1 d0 dthr_en dhyst_en dcmp_rst dgate dint_rst ddone
+ de5 de4 de3 de2 de1 de0 df5 df4 df3 df2 df1 df0] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_bench.vvp"]
adac [d4 d3 d2 d1 d0 dthr_en dhyst_en dgate ddone
+ de5 de4 de3 de2 de1 de0 df5 df4 df3 df2 df1 df0]
+ [b4 b3 b2 b1 b0 bthr_en bhyst_en bgate sweep_done
+ e5 e4 e3 e2 e1 e0 f5 f4 f3 f2 f1 f0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f)
* The outputs that are high in reset come out of the logic inverted, so that
* the operating point, solved before the logic first runs while every bridge
* input still reads low, sees them high; these bridges invert them back
adach [d5 dcmp_rst dint_rst] [b5 bcmp_rst bint_rst] dach
.model dach dac_bridge(out_low={vdd} out_high=0 t_rise=100p t_fall=100p input_load=1f)
rd5 b5 t5 500
rd4 b4 t4 500
rd3 b3 t3 500
rd2 b2 t2 500
rd1 b1 t1 500
rd0 b0 t0 500
rdthr bthr_en thr_en 500
rdhyst bhyst_en hyst_en 500
rdrst bcmp_rst cmp_rst 500
rdgate bgate int_gate 500
rdint bint_rst int_rst 500

.tran 1n {trel+12u}

* Run the tran card, since an op before it would start the co-simulator twice,
* and stop once the sweep is done. Stop above the highest half-supply level
* (0.66 V), because a stop at 0.5 V can end the run before sweep_done crosses
* v(half) at 1.08 V and leave done_at nothing to find.
.control
save v(half) v(sweep_done) v(e5) v(e4) v(e3) v(e2) v(e1) v(e0) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(vdd) v(ntrel) v(xsipm.railf) v(xsipm.kt)
stop when v(sweep_done) > 0.95
run
let tbefore = v(ntrel)[0] - 1n
set tbefore = "$&tbefore"
let high = 0.5 * v(vdd)
meas tran done_at when v(sweep_done)=v(half) rise=1
let e = 32*(v(e5) gt high) + 16*(v(e4) gt high) + 8*(v(e3) gt high) + 4*(v(e2) gt high) + 2*(v(e1) gt high) + (v(e0) gt high)
let f = 32*(v(f5) gt high) + 16*(v(f4) gt high) + 8*(v(f3) gt high) + 4*(v(f2) gt high) + 2*(v(f1) gt high) + (v(f0) gt high)
let bias_ua = (v(xsipm.railf) - v(xsipm.kt)) / 10k * 1e6
meas tran bias_current_ua find bias_ua at=$tbefore
meas tran code_error_lsb find e at=done_at
meas tran code find f at=done_at
.endc
