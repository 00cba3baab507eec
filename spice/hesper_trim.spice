* Hesper-Trim channel

.subckt hesper_trim vdd vss anode cathode iref trig vint
+ trim5 trim4 trim3 trim2 trim1 trim0 thr_en hyst_en cmp_rst int_gate int_rst

* Bias, and the drawn core (input stage, splitter and comparator)
xbias vdd vss iref gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp ib_dac ib_ota ib_aux vref bias
xcore vdd vss anode cathode gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp hyst_en cmp_rst tim_c tim_a ener trig core

* Timing path
xdac vdd vss tim_c tim_a ib_dac trim5 trim4 trim3 trim2 trim1 trim0 thr_en trim_dac

* Energy path
xota vdd vss vref vg vint ib_ota ota
xint vdd vss ener vref vg vint ib_aux int_gate int_rst integrator

* Pads, and the route from the core to the integrator
cw_anode anode vss 300f
cw_cathode cathode vss 300f
cw_ener_route ener vss 100f

* Wire estimates between blocks
cw_tim_c tim_c vss 15f
cw_tim_a tim_a vss 15f
cw_ener ener vss 30f
cw_vg vg vss 20f
cw_vint vint vss 30f
cw_vref vref vss 30f

.ends hesper_trim
