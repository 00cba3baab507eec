* Channel on a bench with its supply, reference and drivers

.param code=32 thr=0 hyst=0 rst=0

* Supply through its source resistance
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2

* Reference current from a high-impedance source, and a mid-supply level
iref 0 iref_pin dc 10u
rref iref_pin 0 100meg
cref iref_pin 0 1p
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

* Trim code, enables and comparator reset, set by the select sources
vcode code_sel 0 {code}
vthr thr_sel 0 {thr}
vhyst hyst_sel 0 {hyst}
vrstsel rst_sel 0 {rst}
b5 s5 0 v = {vdd}*(floor(v(code_sel)/32+1e-3) - 2*floor(v(code_sel)/64+1e-3))
b4 s4 0 v = {vdd}*(floor(v(code_sel)/16+1e-3) - 2*floor(v(code_sel)/32+1e-3))
b3 s3 0 v = {vdd}*(floor(v(code_sel)/8+1e-3) - 2*floor(v(code_sel)/16+1e-3))
b2 s2 0 v = {vdd}*(floor(v(code_sel)/4+1e-3) - 2*floor(v(code_sel)/8+1e-3))
b1 s1 0 v = {vdd}*(floor(v(code_sel)/2+1e-3) - 2*floor(v(code_sel)/4+1e-3))
b0 s0 0 v = {vdd}*(floor(v(code_sel)+1e-3) - 2*floor(v(code_sel)/2+1e-3))
bthr sthr 0 v = {vdd}*v(thr_sel)
bhyst shyst 0 v = {vdd}*v(hyst_sel)
brst srst 0 v = {vdd}*v(rst_sel)
vgate sgate 0 0
vintrst sintrst 0 {vdd}

* Control inputs through 500 ohm drivers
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

* Channel with its next-stage loads
xdut vdd 0 anode cathode iref_pin trig vint t5 t4 t3 t2 t1 t0 thr_en hyst_en cmp_rst int_gate int_rst hesper_trim
ctrig trig 0 10f
cvint vint 0 1p
