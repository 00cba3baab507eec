Timing copy bandwidth of the front end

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
iac_c cathode 0 dc 0 ac 0
cpa anode 0 1p
cpc cathode 0 1p

* loads held at the comparator level, so the load pole drops out
vlc tim_c lc {vdd/2}
vla tim_a la {vdd/2}
rlc lc 0 1m
rla la 0 1m

* integrator input held at its reference level
vener ener 0 {0.65*vdd}

* bias consumers, NMOS diodes
xdc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=2u ng=1
xdd ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=2u ng=1
xdo ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=2u ng=1
xda ib_aux ib_aux 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
save vlc#branch vla#branch

* anode to tim_a
ac dec 40 1meg 10g
let gain_a = mag(i(vla))
meas ac dc_a find gain_a at=1meg
let corner_a = dc_a/sqrt(2)
meas ac f3db_a when gain_a=corner_a fall=1
let f3db_a_mhz = f3db_a/1e6
print dc_a f3db_a_mhz
echo "fe_bandwidth: anode done"

* cathode to tim_c
alter @iac_a[acmag] = 0
alter @iac_c[acmag] = 1
ac dec 40 1meg 10g
let gain_c = mag(i(vlc))
meas ac dc_c find gain_c at=1meg
let corner_c = dc_c/sqrt(2)
meas ac f3db_c when gain_c=corner_c fall=1
let f3db_c_mhz = f3db_c/1e6
print dc_c f3db_c_mhz
.endc
.end
