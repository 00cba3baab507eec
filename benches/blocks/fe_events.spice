Front end recovery and energy capture after large pulses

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

* SiPM, one photoelectron, 200 pC and 250 pC, one microsecond apart
xs anode cathode sipm q1=160f t1=2u q2=200p t2=3u q3=250p t3=4u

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
save vsup#branch vmc#branch vma#branch vener#branch vdd anode cathode xin.cg_a xin.cg_c drain_a drain_c

* settle, then the three events
tran 0.2n 4.95u
echo "fe_events: transient done"

* quiet levels
meas tran idd avg i(vsup) from=1.5u to=1.95u
meas tran v_supply avg v(vdd) from=1.5u to=1.95u
meas tran i_tim_c avg i(vmc) from=1.5u to=1.95u
meas tran i_tim_a avg i(vma) from=1.5u to=1.95u
meas tran i_ener avg i(vener) from=1.5u to=1.95u
let power_mw = -idd*v_supply*1000
let residue_c_ua = i_tim_c*1e6
let residue_a_ua = -i_tim_a*1e6
let residue_ener_na = i_ener*1e9
print power_mw residue_c_ua residue_a_ua residue_ener_na

* differential signal current at the loads, and the energy copy
let isig = (i(vmc) - i_tim_c) + (i_tim_a - i(vma))
let iener = i(vener) - i_ener

* single photoelectron
meas tran pe_c max i(vmc) from=2u to=2.3u
meas tran pe_a min i(vma) from=2u to=2.3u
meas tran pe_sig max isig from=2u to=2.3u
meas tran pe_ener_q integ iener from=2u to=2.3u
let spe_c_ua = (pe_c - i_tim_c)*1e6
let spe_a_ua = (i_tim_a - pe_a)*1e6
let spe_capture_pct = pe_ener_q/3.2e-15*100
print spe_c_ua spe_a_ua spe_capture_pct

* 200 pC, capture and tail above half a photoelectron
let half_pe = pe_sig/2
meas tran q200 integ iener from=3u to=3.3u
meas tran fall200 when isig=half_pe fall=1 from=3u
meas tran tail200 max isig from=fall200 to=3.99u
meas tran under200 min isig from=3u to=3.99u
let capture200_pct = q200/4e-12*100
let tail200_pe = tail200/pe_sig
let under200_pe = under200/pe_sig
let fall200_ns = (fall200 - 3u)*1e9
print capture200_pct fall200_ns tail200_pe under200_pe

* 250 pC
meas tran q250 integ iener from=4u to=4.3u
meas tran peak250_ener max iener from=4u to=4.3u
meas tran fall250 when isig=half_pe fall=1 from=4u
meas tran tail250 max isig from=fall250 to=4.95u
let capture250_pct = q250/5e-12*100
let tail250_pe = tail250/pe_sig
let fall250_ns = (fall250 - 4u)*1e9
let peak250_ener_ua = peak250_ener*1e6
print capture250_pct fall250_ns tail250_pe peak250_ener_ua
.endc
.end
