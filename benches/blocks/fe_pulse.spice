Front end pulse response and quiet operating point

.include benches/sipm.spice

* supply and reference
vsup sup 0 {vdd}
rsup sup vdd 0.2
iiref 0 iref_src dc 10u
rref iref_src iref 1k
criref iref 0 1p

* front end
xbias vdd 0 iref gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp ib_dac ib_ota ib_aux vref bias
xin vdd 0 anode cathode gate_pa gate_na gate_nc gate_pc drain_a drain_c input_stage
xsplit vdd 0 drain_a drain_c gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc tim_c tim_a ener splitter

* SiPM, one photoelectron then a 511 keV event
xs anode cathode sipm q1=160f t1=2u q2=200p t2=3u

* comparator loads: two 10k rppd returned to a VDD/2 divider
vmc tim_c lc 0
vma tim_a la 0
xrlc lc mid 0 rppd w=1u l=38.5u b=0 m=1
xrla la mid 0 rppd w=1u l=38.5u b=0 m=1
clc tim_c 0 150f
cla tim_a 0 150f
xrm1 vdd mid 0 rppd w=1u l=7.7u b=0 m=1
xrm2 mid 0 0 rppd w=1u l=7.7u b=0 m=1
cmid mid 0 20p

* integrator input held at its reference level
vener ener 0 {0.65*vdd}

* bias consumers, NMOS diodes
xdc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=2u ng=1
xdd ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=2u ng=1
xdo ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=2u ng=1
xda ib_aux ib_aux 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
save all

* settle, then one photoelectron and 200 pC
tran 0.2n 3.4u
meas tran idd avg i(vsup) from=1.5u to=1.9u
meas tran v_supply avg v(vdd) from=1.5u to=1.9u
meas tran i_tim_c avg i(vmc) from=1.5u to=1.9u
meas tran i_tim_a avg i(vma) from=1.5u to=1.9u
meas tran i_ener avg i(vener) from=1.5u to=1.9u
meas tran v_anode avg v(anode) from=1.5u to=1.9u
meas tran v_cathode avg v(cathode) from=1.5u to=1.9u
meas tran v_drain_a avg v(drain_a) from=1.5u to=1.9u
meas tran v_drain_c avg v(drain_c) from=1.5u to=1.9u
meas tran v_vref avg v(vref) from=1.5u to=1.9u
meas tran pe_c max i(vmc) from=2u to=2.3u
meas tran pe_a min i(vma) from=2u to=2.3u
meas tran pe_ener max i(vener) from=2u to=2.3u
meas tran big_ener max i(vener) from=3u to=3.4u
meas tran q_ener integ i(vener) from=3u to=3.4u
let power_mw = -idd*v_supply*1000
let residue_c_ua = i_tim_c*1e6
let residue_a_ua = -i_tim_a*1e6
let spe_c_ua = (pe_c - i_tim_c)*1e6
let spe_a_ua = (i_tim_a - pe_a)*1e6
let spe_ener_ua = (pe_ener - i_ener)*1e6
let ener_q_pc = (q_ener - i_ener*0.4u)*1e12
print power_mw
print residue_c_ua
print residue_a_ua
print spe_c_ua
print spe_a_ua
print spe_ener_ua
print ener_q_pc
.endc
.end
