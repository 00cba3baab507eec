Input impedance of the anode and cathode pins at 1 MHz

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

* test currents with no DC part, and the pin capacitance
iac_a 0 anode dc 0 ac 1
iac_c 0 cathode dc 0 ac 0
cpa anode 0 1p
cpc cathode 0 1p

* comparator loads: two 10k rppd returned to a VDD/2 divider
xrlc tim_c mid 0 rppd w=1u l=38.5u b=0 m=1
xrla tim_a mid 0 rppd w=1u l=38.5u b=0 m=1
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
save anode cathode

* drive the anode
ac lin 1 1meg 1meg
let anode_ohm = mag(v(anode))
print anode_ohm

* drive the cathode
alter @iac_a[acmag] = 0
alter @iac_c[acmag] = 1
ac lin 1 1meg 1meg
let cathode_ohm = mag(v(cathode))
print cathode_ohm
.endc
.end
