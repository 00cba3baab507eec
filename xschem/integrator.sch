v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated integrator} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=iin}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=vref}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vg}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vint}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=ib}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=int_gate}
C {ipin.sym} -200 -80 0 0 {name=p9 lab=int_rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA from ib pin} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MLS l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=servo}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=shift}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {follower shifts the servo output down one NMOS Vgs} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MLB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=shift}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {5 uA follower bias} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MBR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=pref}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 uA to PMOS reference} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS reference diode} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA pull-up covers a sinking residue} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MFD l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=shift}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=dump}
T {dump follower shifts back up, sinks ungated events} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MGN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 sig_type=std_logic lab=iin}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 330 0 1 {name=l31 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {steering to virtual ground} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MGP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l33 sig_type=std_logic lab=iin}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 620 270 0 1 {name=l35 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS side carries the switch at low VDD} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MDN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 sig_type=std_logic lab=iin}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 920 330 0 1 {name=l39 sig_type=std_logic lab=dump}
C {lab_pin.sym} 920 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {steering to dump, same size as gate switch} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MDP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l41 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 270 0 1 {name=l43 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {steering to dump, same size as gate switch} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MRN l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 330 0 1 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1520 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {reset, NMOS carries it while vint is low} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRP l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=vint}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {reset, wide because C_f must empty within the 40 ns reset at ss_cold} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=int_gate}
C {lab_pin.sym} 320 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {gate buffer} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l57 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 580 600 0 0 {name=l58 sig_type=std_logic lab=int_gate}
C {lab_pin.sym} 620 570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {gate buffer} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l61 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 920 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {gate buffer} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l65 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 600 0 0 {name=l66 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1220 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {gate buffer} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MI3N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l69 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1480 600 0 0 {name=l70 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 1520 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {reset buffer} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MI3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {reset buffer} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MI4N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l77 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 900 0 0 {name=l78 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 320 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l80 sig_type=std_logic lab=vss}
T {reset buffer} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MI4P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 900 0 0 {name=l82 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 620 870 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {reset buffer} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CF model=cap_cmim w=44.65u l=44.65u m=4 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l85 sig_type=std_logic lab=vg}
C {lab_pin.sym} 900 930 0 1 {name=l86 sig_type=std_logic lab=vint}
T {C_f 12 pF, 1.67 mV/pC} 940 830 0 0 0.2 0.2 {}
C {parax_cap.sym} 1200 900 0 0 {name=CW1 gnd=vss value=20f m=1}
C {lab_pin.sym} 1200 890 0 1 {name=l87 sig_type=std_logic lab=vg}
T {wire estimate, summing node} 1240 830 0 0 0.2 0.2 {}
C {parax_cap.sym} 1500 900 0 0 {name=CW2 gnd=vss value=20f m=1}
C {lab_pin.sym} 1500 890 0 1 {name=l88 sig_type=std_logic lab=vint}
T {wire estimate, output to sampler} 1540 830 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 1200 0 0 {name=CW3 gnd=vss value=20f m=1}
C {lab_pin.sym} 0 1190 0 1 {name=l89 sig_type=std_logic lab=iin}
T {wire estimate, energy input} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MSA l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l90 sig_type=std_logic lab=sdiode}
C {lab_pin.sym} 280 1200 0 0 {name=l91 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 1230 0 1 {name=l92 sig_type=std_logic lab=stail}
C {lab_pin.sym} 320 1200 0 1 {name=l93 sig_type=std_logic lab=vss}
T {servo pair, 4 um L for gain and 32 um2 against mismatch} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MSB l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l94 sig_type=std_logic lab=servo}
C {lab_pin.sym} 580 1200 0 0 {name=l95 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 1230 0 1 {name=l96 sig_type=std_logic lab=stail}
C {lab_pin.sym} 620 1200 0 1 {name=l97 sig_type=std_logic lab=vss}
T {servo pair, senses dump} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l98 sig_type=std_logic lab=stail}
C {lab_pin.sym} 880 1200 0 0 {name=l99 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1230 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l101 sig_type=std_logic lab=vss}
T {5 uA servo tail} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSPA l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l102 sig_type=std_logic lab=sdiode}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 sig_type=std_logic lab=sdiode}
C {lab_pin.sym} 1220 1170 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {servo mirror diode, wide so its Vsg leaves the diode near vref and the pair sees equal Vds} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MSPB l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l106 sig_type=std_logic lab=servo}
C {lab_pin.sym} 1480 1200 0 0 {name=l107 sig_type=std_logic lab=sdiode}
C {lab_pin.sym} 1520 1170 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1200 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {servo mirror output} 1540 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CS model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l110 sig_type=std_logic lab=servo}
C {lab_pin.sym} 300 1530 0 1 {name=l111 sig_type=std_logic lab=vss}
T {2 pF dominant pole, servo crossover a few MHz, far below the follower poles} 340 1430 0 0 0.2 0.2 {}
