v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core: input stage, splitter and comparator, drawn as one layout} 0 -400 0 0 0.4 0.4 {}
T {Wire loads and the pad capacitance sit in the channel netlist, because extraction gives the core its own} 0 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=anode}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=cathode}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=gate_pa}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=gate_na}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=gate_nc}
C {ipin.sym} -400 10 0 0 {name=p8 lab=gate_pc}
C {ipin.sym} -400 40 0 0 {name=p9 lab=vk_pa}
C {ipin.sym} -400 70 0 0 {name=p10 lab=vk_na}
C {ipin.sym} -400 100 0 0 {name=p11 lab=vk_nc}
C {ipin.sym} -400 130 0 0 {name=p12 lab=vk_pc}
C {ipin.sym} -400 160 0 0 {name=p13 lab=ib_cmp}
C {ipin.sym} -400 190 0 0 {name=p14 lab=hyst_en}
C {ipin.sym} -400 220 0 0 {name=p15 lab=cmp_rst}
C {iopin.sym} -400 250 0 0 {name=p16 lab=tim_c}
C {iopin.sym} -400 280 0 0 {name=p17 lab=tim_a}
C {iopin.sym} -400 310 0 0 {name=p18 lab=ener}
C {opin.sym} -400 340 0 0 {name=p19 lab=trig}
C {input_stage.sym} 200 0 0 0 {name=xinput}
T {front end: common gates, bias and subtraction sources, boosters} 100 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 50 0 0 {name=l3 sig_type=std_logic lab=anode}
C {lab_pin.sym} 80 70 0 0 {name=l4 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 80 90 0 0 {name=l5 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 80 110 0 0 {name=l6 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 80 130 0 0 {name=l7 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 80 150 0 0 {name=l8 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 80 170 0 0 {name=l9 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 80 190 0 0 {name=l10 sig_type=std_logic lab=drain_c}
C {splitter.sym} 800 0 0 0 {name=xsplit}
T {timing and energy copies with their cancel sources} 700 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 10 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 50 0 0 {name=l13 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 680 70 0 0 {name=l14 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 680 90 0 0 {name=l15 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 680 110 0 0 {name=l16 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 680 130 0 0 {name=l17 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 680 170 0 0 {name=l19 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 680 190 0 0 {name=l20 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 680 210 0 0 {name=l21 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 680 230 0 0 {name=l22 sig_type=std_logic lab=vk_pc}
C {lab_pin.sym} 680 250 0 0 {name=l23 sig_type=std_logic lab=tim_c}
C {lab_pin.sym} 680 270 0 0 {name=l24 sig_type=std_logic lab=tim_a}
C {lab_pin.sym} 680 290 0 0 {name=l25 sig_type=std_logic lab=ener}
C {comparator.sym} 1400 0 0 0 {name=xcmp}
T {loads, preamplifier, second stage and hysteresis} 1300 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 10 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 50 0 0 {name=l28 sig_type=std_logic lab=tim_c}
C {lab_pin.sym} 1280 70 0 0 {name=l29 sig_type=std_logic lab=tim_a}
C {lab_pin.sym} 1280 90 0 0 {name=l30 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 1280 110 0 0 {name=l31 sig_type=std_logic lab=hyst_en}
C {lab_pin.sym} 1280 130 0 0 {name=l32 sig_type=std_logic lab=cmp_rst}
C {lab_pin.sym} 1280 150 0 0 {name=l33 sig_type=std_logic lab=trig}
