* Hesper-Trim channel

.subckt hesper_trim vdd vss anode cathode iref trig vint
+ trim5 trim4 trim3 trim2 trim1 trim0 thr_en hyst_en cmp_rst int_gate int_rst

* Bias and front end
xbias vdd vss iref gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp ib_dac ib_ota ib_aux vref bias
xinput vdd vss anode cathode gate_pa gate_na gate_nc gate_pc drain_a drain_c input_stage
xsplit vdd vss drain_a drain_c gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ tim_c tim_a ener splitter

* Timing path
xcmp vdd vss tim_c tim_a ib_cmp hyst_en cmp_rst trig comparator
xdac vdd vss tim_c tim_a ib_dac trim5 trim4 trim3 trim2 trim1 trim0 thr_en trim_dac

* Energy path
xota vdd vss vref vg vint ib_ota ota
xint vdd vss ener vref vg vint ib_aux int_gate int_rst integrator

* Wire estimates between blocks
cw_tim_c tim_c vss 15f
cw_tim_a tim_a vss 15f
cw_ener ener vss 30f
cw_vg vg vss 20f
cw_vint vint vss 30f
cw_vref vref vss 30f

.ends hesper_trim
