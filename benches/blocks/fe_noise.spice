Front end noise at the comparator loads, by device

.include benches/sipm.spice

* Set the supply and reference
vsup sup 0 {vdd}
rsup sup vdd 0.2
iiref 0 iref_src dc 10u
rref iref_src iref 1k
criref iref 0 1p

* Place the front end
xbias vdd 0 iref gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp ib_dac ib_ota ib_aux vref bias
xin vdd 0 anode cathode gate_pa gate_na gate_nc gate_pc drain_a drain_c input_stage
xsplit vdd 0 drain_a drain_c gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc tim_c tim_a ener splitter

* Add a quiet SiPM and a differential test current at the pins
xs anode cathode sipm
itest cathode anode dc 0 ac 1

* Stand in for the comparator loads with 10k rppd to a VDD/2 divider
xrlc tim_c mid 0 rppd w=1u l=38.5u b=0 m=1
xrla tim_a mid 0 rppd w=1u l=38.5u b=0 m=1
clc tim_c 0 150f
cla tim_a 0 150f
xrm1 vdd mid 0 rppd w=1u l=7.7u b=0 m=1
xrm2 mid 0 0 rppd w=1u l=7.7u b=0 m=1
cmid mid 0 20p

* Hold the integrator input at its reference level
vener ener 0 {0.65*vdd}

* Load the bias outputs with NMOS diodes
xdc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=2u ng=1
xdd ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=2u ng=1
xdo ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=2u ng=1
xda ib_aux ib_aux 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
* Measure the transimpedance from the pins to the load difference
ac lin 1 1meg 1meg
let ztr = mag(v(tim_c) - v(tim_a))
print ztr
set ztr_value = "$&ztr"

* Integrate the noise from 1 kHz to 10 GHz
noise v(tim_c, tim_a) itest dec 20 1k 10g 1
echo "fe_noise: noise done"
setplot noise2
let noise_uv = onoise_total*1e6
let noise_na = onoise_total/$ztr_value*1e9
print noise_uv noise_na
* Write every device's share to the run folder, because signoff shows only the figures
print all > noise_parts.txt
echo "fe_noise: device shares in noise_parts.txt"
.endc
.end
