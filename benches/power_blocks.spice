Quiet supply power of each block of the channel
.include benches/sipm.spice

* Supply through its source resistance, then one sense source a block
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2
vpcore vdd vdd_core 0
vpbias vdd vdd_bias 0
vpdac vdd vdd_dac 0
vpota vdd vdd_ota 0
vpint vdd vdd_int 0

* Reference current from a high-impedance source
iref 0 iref_pin dc 10u
rref iref_pin 0 100meg
cref iref_pin 0 1p

* Armed state: mid code, threshold and hysteresis on, integrator in reset
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vthr thr_en 0 {vdd}
vhyst hyst_en 0 {vdd}
vcmprst cmp_rst 0 0
vgate int_gate 0 0
vintrst int_rst 0 {vdd}

* Quiet SiPM
xsipm anode cathode sipm

* Blocks of the channel, as in the channel netlist but on their own supply nets
xbias vdd_bias 0 iref_pin gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp ib_dac ib_ota ib_aux vref bias
xcore vdd_core 0 anode cathode gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
+ ib_cmp hyst_en cmp_rst tim_c tim_a ener trig core
xdac vdd_dac 0 tim_c tim_a ib_dac trim5 trim4 trim3 trim2 trim1 trim0 thr_en trim_dac
xota vdd_ota 0 vref vg vint ib_ota ota
xint vdd_int 0 ener vref vg vint ib_aux int_gate int_rst integrator
ctrig trig 0 10f
cvint vint 0 1p

.control
op

* Power of each block; the bias block's share holds the reference currents it sends into the others
let core_mw = i(vpcore) * v(vdd) * 1e3
let bias_mw = i(vpbias) * v(vdd) * 1e3
let dac_mw = i(vpdac) * v(vdd) * 1e3
let ota_mw = i(vpota) * v(vdd) * 1e3
let integrator_mw = i(vpint) * v(vdd) * 1e3
let total_mw = core_mw + bias_mw + dac_mw + ota_mw + integrator_mw
print core_mw bias_mw dac_mw ota_mw integrator_mw total_mw
.endc
.end
