Hesper-Trim channel with its control logic
.include benches/sipm.spice
.include spice/hesper_trim.spice

* Supply through its source resistance
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2

* Reference current, high-impedance source
iref 0 iref_pin dc 10u
rref iref_pin 0 100meg
cref iref_pin 0 1p

* Reset and configuration from their drivers
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 1k
vcfg cfg_src 0 {vdd}
rcfgt cfg_src cfg_thr 1k
rcfgh cfg_src cfg_hyst 1k

* Single photoelectron, then a 511 keV event
xsipm anode cathode sipm q1=160f t1=4.5u q2=200p t2=5.5u

* Channel with its next-stage loads
xdut vdd 0 anode cathode iref_pin trig vint t5 t4 t3 t2 t1 t0 thr_en hyst_en cmp_rst int_gate int_rst hesper_trim
ctrig trig 0 10f
cvint vint 0 1p

* Control logic in Icarus, behind bridges with real edges and a driver impedance
aadc [rst_n trig cfg_thr cfg_hyst] [drst dtrig dthr dhyst] adc
.model adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
actrl [drst dtrig dthr dhyst] [d5 d4 d3 d2 d1 d0 dthr_en dhyst_en dcmp_rst dgate dint_rst ddone] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_bench.vvp"]
adac [d4 d3 d2 d1 d0 dthr_en dhyst_en dgate ddone]
+ [b4 b3 b2 b1 b0 bthr_en bhyst_en bgate cal_done] dac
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
ccal cal_done 0 5f

.control
save v(trig) v(vint) v(int_gate) v(cal_done) i(vsup) i(v.xsipm.vpe) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
save v(xdut.tim_a) v(xdut.tim_c)
tran 1n 7u
let trig = v(trig)
let vint = v(vint)
let int_gate = v(int_gate)
let cal_done = v(cal_done)
let supply = i(vsup)
let photo = i(v.xsipm.vpe)
let t5 = v(t5)
let t4 = v(t4)
let t3 = v(t3)
let t2 = v(t2)
let t1 = v(t1)
let t0 = v(t0)
let load_a = v(xdut.tim_a)
let load_c = v(xdut.tim_c)
set wr_singlescale
set wr_vecnames
linearize trig vint int_gate cal_done supply photo t5 t4 t3 t2 t1 t0 load_a load_c
wrdata channel.txt trig vint int_gate cal_done supply photo t5 t4 t3 t2 t1 t0 load_a load_c
.endc
