v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p101 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p102 lab=iref}
C {iopin.sym} -300 -210 0 0 {name=p103 lab=gate_pa}
C {iopin.sym} -300 -180 0 0 {name=p104 lab=gate_na}
C {iopin.sym} -300 -150 0 0 {name=p105 lab=gate_nc}
C {iopin.sym} -300 -120 0 0 {name=p106 lab=gate_pc}
C {iopin.sym} -300 -90 0 0 {name=p107 lab=vk_pa}
C {iopin.sym} -300 -60 0 0 {name=p108 lab=vk_na}
C {iopin.sym} -300 -30 0 0 {name=p109 lab=vk_nc}
C {iopin.sym} -300 0 0 0 {name=p110 lab=vk_pc}
C {iopin.sym} -300 30 0 0 {name=p111 lab=ib_cmp}
C {iopin.sym} -300 60 0 0 {name=p112 lab=ib_dac}
C {iopin.sym} -300 90 0 0 {name=p113 lab=ib_ota}
C {iopin.sym} -300 120 0 0 {name=p114 lab=ib_aux}
C {iopin.sym} -300 150 0 0 {name=p115 lab=vref}
T {holds the reference input} -40 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10uA to the PMOS diode} 360 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {PMOS 10uA diode} 760 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {10uA to the NMOS diode} 1160 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=bias_n10}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {NMOS 10uA diode} 1560 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=bias_n10}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=bias_n10}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {10uA out} 1960 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPCMP l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10uA out} -40 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPDAC l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10uA out} 360 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPOTA l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 420 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10uA out} 760 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPAUX l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=ib_aux}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 820 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {replica of the anode booster} 1160 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPS1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=spa}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=spa}
C {lab_pin.sym} 1220 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {replica of the PMOS cascodes} 1560 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPS2 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=spa}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {10uA} 1960 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNS2L l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=bias_n10}
C {lab_pin.sym} 2020 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {replica of the cathode booster} -40 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNS1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=snc}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=snc}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {replica of the NMOS cascodes} 360 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNS2 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=snc}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {10uA} 760 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPS2L l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 820 570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {replica of the anode mirror input at 10uA} 1160 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNS3 l=0.25u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {replica of the NMOS cascodes} 1560 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNS4 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=sna}
C {lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {10uA} 1960 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPS4L l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l69 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 2020 570 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {replica of the cathode mirror input at 10uA} -40 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPS3 l=0.25u w=25u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=spc}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=spc}
C {lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {replica of the PMOS cascodes} 360 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPS4 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l77 sig_type=std_logic lab=vk_pc}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=vk_pc}
C {lab_pin.sym} 420 870 0 1 {name=l79 sig_type=std_logic lab=spc}
C {lab_pin.sym} 420 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {10uA} 760 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNS4L l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 sig_type=std_logic lab=vk_pc}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=bias_n10}
C {lab_pin.sym} 820 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {450uA, ratio trimmed for the VDS step from the input diode} 1160 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNSA l=2u w=138u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holds the reference VDS at the anode level} 1560 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPKA l=0.25u w=450u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l89 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 1620 870 0 1 {name=l91 sig_type=std_logic lab=ypa}
C {lab_pin.sym} 1620 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {anode bias reference, one of four units like the input sources} 1960 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPRA1 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l93 sig_type=std_logic lab=ypa}
C {lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 2020 870 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {subtraction copy, one of four, near 17/18 of the reference, set at tt for zero residue} -40 1245 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPCA1 l=2u w=92.88u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=yca}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {cascode of the copy} 360 1245 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPKCA l=0.25u w=425u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l101 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 420 1170 0 1 {name=l103 sig_type=std_logic lab=yca}
C {lab_pin.sym} 420 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {holds the reference VDS at the drain_a level} 760 1245 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNKA l=0.25u w=170u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l105 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 820 1230 0 1 {name=l107 sig_type=std_logic lab=xna}
C {lab_pin.sym} 820 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {anode subtraction reference, one of five, fingers and L as the MSA} 1160 1245 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNRA1 l=4u w=60u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 sig_type=std_logic lab=xna}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {450uA, one of four, ratio trimmed for the VDS step from the PMOS diode} 1560 1245 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPSC1 l=2u w=104.25u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l113 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 1620 1170 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {holds the reference VDS at the cathode level} 1960 1245 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNKC l=0.25u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 2020 1230 0 1 {name=l119 sig_type=std_logic lab=xnc}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {cathode bias reference, one of five, fingers and L as the MIC} -40 1545 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNRC1 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 sig_type=std_logic lab=xnc}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 20 1530 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=vss}
T {subtraction copy, one of five, L as the MNRC, near 17/18 of the reference, set at tt for zero residue} 360 1545 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNCC1 l=4u w=38.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l125 sig_type=std_logic lab=xcc}
C {lab_pin.sym} 380 1500 0 0 {name=l126 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 420 1530 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cascode of the copy} 760 1545 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNKCC l=0.25u w=170u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l129 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 780 1500 0 0 {name=l130 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 820 1530 0 1 {name=l131 sig_type=std_logic lab=xcc}
C {lab_pin.sym} 820 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
T {holds the reference VDS at the drain_c level} 1160 1545 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPKC l=0.25u w=425u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l133 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 sig_type=std_logic lab=vk_pc}
C {lab_pin.sym} 1220 1470 0 1 {name=l135 sig_type=std_logic lab=ypc}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {cathode subtraction reference, one of four units like the MSC} 1560 1545 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MPRC1 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l137 sig_type=std_logic lab=ypc}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 1620 1470 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {4k gate filter, 1.6us, narrows the reference noise band} 1960 1545 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RFPA w=1u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l141 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 2000 1530 0 0 {name=l142 sig_type=std_logic lab=gate_pa}
T {392p gate filter, its kT/C sets the mA source noise, keeps drain kicks through Cgd small} -40 1845 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CFPA model=cap_cmim w=90u l=90u m=32 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l143 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 0 1830 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {4k gate filter, 1.6us, narrows the reference noise band} 360 1845 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=RFNA w=1u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l145 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 400 1830 0 0 {name=l146 sig_type=std_logic lab=gate_na}
T {392p gate filter, its kT/C sets the mA source noise, keeps drain kicks through Cgd small} 760 1845 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CFNA model=cap_cmim w=90u l=90u m=32 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l147 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 800 1830 0 0 {name=l148 sig_type=std_logic lab=vss}
T {4k gate filter, 1.6us, narrows the reference noise band} 1160 1845 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RFNC w=1u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l149 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1200 1830 0 0 {name=l150 sig_type=std_logic lab=gate_nc}
T {392p gate filter, its kT/C sets the mA source noise, keeps drain kicks through Cgd small} 1560 1845 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CFNC model=cap_cmim w=90u l=90u m=32 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l151 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 1600 1830 0 0 {name=l152 sig_type=std_logic lab=vss}
T {4k gate filter, 1.6us, narrows the reference noise band} 1960 1845 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RFPC w=1u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l153 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 2000 1830 0 0 {name=l154 sig_type=std_logic lab=gate_pc}
T {392p gate filter, its kT/C sets the mA source noise, keeps drain kicks through Cgd small} -40 2145 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CFPC model=cap_cmim w=90u l=90u m=32 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l155 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 0 2130 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {12p on vref} 360 2145 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CVR model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l157 sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 2130 0 0 {name=l158 sig_type=std_logic lab=vss}
T {3k divider unit} 760 2145 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RV1 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2130 0 0 {name=l160 sig_type=std_logic lab=rt1}
T {3k divider unit} 1160 2145 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=RV2 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l161 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 1200 2130 0 0 {name=l162 sig_type=std_logic lab=rt2}
T {3k divider unit} 1560 2145 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=RV3 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l163 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 1600 2130 0 0 {name=l164 sig_type=std_logic lab=rt3}
T {3k divider unit} 1960 2145 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=RV4 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l165 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 2000 2130 0 0 {name=l166 sig_type=std_logic lab=rt4}
T {3k divider unit} -40 2445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RV5 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l167 sig_type=std_logic lab=rt4}
C {lab_pin.sym} 0 2430 0 0 {name=l168 sig_type=std_logic lab=rt5}
T {3k divider unit} 360 2445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RV6 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l169 sig_type=std_logic lab=rt5}
C {lab_pin.sym} 400 2430 0 0 {name=l170 sig_type=std_logic lab=rt6}
T {3k divider unit} 760 2445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RV7 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l171 sig_type=std_logic lab=rt6}
C {lab_pin.sym} 800 2430 0 0 {name=l172 sig_type=std_logic lab=vref}
T {3k divider unit} 1160 2445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RV8 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l173 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1200 2430 0 0 {name=l174 sig_type=std_logic lab=rb1}
T {3k divider unit} 1560 2445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RV9 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l175 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1600 2430 0 0 {name=l176 sig_type=std_logic lab=rb2}
T {3k divider unit} 1960 2445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=RV10 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l177 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2000 2430 0 0 {name=l178 sig_type=std_logic lab=rb3}
T {3k divider unit} -40 2745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RV11 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l179 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 0 2730 0 0 {name=l180 sig_type=std_logic lab=rb4}
T {3k divider unit} 360 2745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2700 0 0 {name=RV12 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2670 0 0 {name=l181 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 400 2730 0 0 {name=l182 sig_type=std_logic lab=rb5}
T {3k divider unit} 760 2745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=RV13 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2670 0 0 {name=l183 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 800 2730 0 0 {name=l184 sig_type=std_logic lab=rb6}
T {3k divider unit} 1160 2745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2700 0 0 {name=RV14 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l185 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1200 2730 0 0 {name=l186 sig_type=std_logic lab=rb7}
T {3k divider unit} 1560 2745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2700 0 0 {name=RV15 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l187 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 1600 2730 0 0 {name=l188 sig_type=std_logic lab=rb8}
T {3k divider unit} 1960 2745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2700 0 0 {name=RV16 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l189 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 2000 2730 0 0 {name=l190 sig_type=std_logic lab=rb9}
T {3k divider unit} -40 3045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RV17 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l191 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 0 3030 0 0 {name=l192 sig_type=std_logic lab=rb10}
T {3k divider unit} 360 3045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 3000 0 0 {name=RV18 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2970 0 0 {name=l193 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 400 3030 0 0 {name=l194 sig_type=std_logic lab=rb11}
T {3k divider unit} 760 3045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 3000 0 0 {name=RV19 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2970 0 0 {name=l195 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 800 3030 0 0 {name=l196 sig_type=std_logic lab=rb12}
T {3k divider unit} 1160 3045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3000 0 0 {name=RV20 w=1u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l197 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1200 3030 0 0 {name=l198 sig_type=std_logic lab=vss}
T {anode bias reference, one of four units like the input sources} -40 3445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPRA2 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l301 sig_type=std_logic lab=ypa}
C {lab_pin.sym} -20 3400 0 0 {name=l302 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 20 3370 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3400 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {anode bias reference, one of four units like the input sources} 360 3445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MPRA3 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3430 0 1 {name=l305 sig_type=std_logic lab=ypa}
C {lab_pin.sym} 380 3400 0 0 {name=l306 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 420 3370 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 3400 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {anode bias reference, one of four units like the input sources} 760 3445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3400 0 0 {name=MPRA4 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3430 0 1 {name=l309 sig_type=std_logic lab=ypa}
C {lab_pin.sym} 780 3400 0 0 {name=l310 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 820 3370 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3400 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {subtraction copy, one of four, near 17/18 of the reference, set at tt for zero residue} 1160 3445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MPCA2 l=2u w=92.88u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3430 0 1 {name=l313 sig_type=std_logic lab=yca}
C {lab_pin.sym} 1180 3400 0 0 {name=l314 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 1220 3370 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3400 0 1 {name=l316 sig_type=std_logic lab=vdd}
T {subtraction copy, one of four, near 17/18 of the reference, set at tt for zero residue} 1560 3445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3400 0 0 {name=MPCA3 l=2u w=92.88u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3430 0 1 {name=l317 sig_type=std_logic lab=yca}
C {lab_pin.sym} 1580 3400 0 0 {name=l318 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 1620 3370 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 3400 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {subtraction copy, one of four, near 17/18 of the reference, set at tt for zero residue} 1960 3445 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3400 0 0 {name=MPCA4 l=2u w=92.88u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3430 0 1 {name=l321 sig_type=std_logic lab=yca}
C {lab_pin.sym} 1980 3400 0 0 {name=l322 sig_type=std_logic lab=bias_pa}
C {lab_pin.sym} 2020 3370 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3400 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {anode subtraction reference, one of five, fingers and L as the MSA} -40 3745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MNRA2 l=4u w=60u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l325 sig_type=std_logic lab=xna}
C {lab_pin.sym} -20 3700 0 0 {name=l326 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 20 3730 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3700 0 1 {name=l328 sig_type=std_logic lab=vss}
T {anode subtraction reference, one of five, fingers and L as the MSA} 360 3745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3700 0 0 {name=MNRA3 l=4u w=60u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 1 {name=l329 sig_type=std_logic lab=xna}
C {lab_pin.sym} 380 3700 0 0 {name=l330 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 420 3730 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3700 0 1 {name=l332 sig_type=std_logic lab=vss}
T {anode subtraction reference, one of five, fingers and L as the MSA} 760 3745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3700 0 0 {name=MNRA4 l=4u w=60u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3670 0 1 {name=l333 sig_type=std_logic lab=xna}
C {lab_pin.sym} 780 3700 0 0 {name=l334 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 820 3730 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3700 0 1 {name=l336 sig_type=std_logic lab=vss}
T {anode subtraction reference, one of five, fingers and L as the MSA} 1160 3745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=MNRA5 l=4u w=60u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 1 {name=l337 sig_type=std_logic lab=xna}
C {lab_pin.sym} 1180 3700 0 0 {name=l338 sig_type=std_logic lab=bias_na}
C {lab_pin.sym} 1220 3730 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3700 0 1 {name=l340 sig_type=std_logic lab=vss}
T {450uA, one of four, ratio trimmed for the VDS step from the PMOS diode} 1560 3745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3700 0 0 {name=MPSC2 l=2u w=104.25u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3730 0 1 {name=l341 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1580 3700 0 0 {name=l342 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 1620 3670 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 3700 0 1 {name=l344 sig_type=std_logic lab=vdd}
T {450uA, one of four, ratio trimmed for the VDS step from the PMOS diode} 1960 3745 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3700 0 0 {name=MPSC3 l=2u w=104.25u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3730 0 1 {name=l345 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1980 3700 0 0 {name=l346 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 2020 3670 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3700 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {450uA, one of four, ratio trimmed for the VDS step from the PMOS diode} -40 4045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPSC4 l=2u w=104.25u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l349 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} -20 4000 0 0 {name=l350 sig_type=std_logic lab=bias_p10}
C {lab_pin.sym} 20 3970 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4000 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {cathode bias reference, one of five, fingers and L as the MIC} 360 4045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4000 0 0 {name=MNRC2 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l353 sig_type=std_logic lab=xnc}
C {lab_pin.sym} 380 4000 0 0 {name=l354 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 420 4030 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 4000 0 1 {name=l356 sig_type=std_logic lab=vss}
T {cathode bias reference, one of five, fingers and L as the MIC} 760 4045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4000 0 0 {name=MNRC3 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3970 0 1 {name=l357 sig_type=std_logic lab=xnc}
C {lab_pin.sym} 780 4000 0 0 {name=l358 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 820 4030 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 4000 0 1 {name=l360 sig_type=std_logic lab=vss}
T {cathode bias reference, one of five, fingers and L as the MIC} 1160 4045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=MNRC4 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l361 sig_type=std_logic lab=xnc}
C {lab_pin.sym} 1180 4000 0 0 {name=l362 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1220 4030 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 4000 0 1 {name=l364 sig_type=std_logic lab=vss}
T {cathode bias reference, one of five, fingers and L as the MIC} 1560 4045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4000 0 0 {name=MNRC5 l=4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3970 0 1 {name=l365 sig_type=std_logic lab=xnc}
C {lab_pin.sym} 1580 4000 0 0 {name=l366 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1620 4030 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 4000 0 1 {name=l368 sig_type=std_logic lab=vss}
T {subtraction copy, one of five, L as the MNRC, near 17/18 of the reference, set at tt for zero residue} 1960 4045 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4000 0 0 {name=MNCC2 l=4u w=38.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 1 {name=l369 sig_type=std_logic lab=xcc}
C {lab_pin.sym} 1980 4000 0 0 {name=l370 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 2020 4030 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 4000 0 1 {name=l372 sig_type=std_logic lab=vss}
T {subtraction copy, one of five, L as the MNRC, near 17/18 of the reference, set at tt for zero residue} -40 4345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4300 0 0 {name=MNCC3 l=4u w=38.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=l373 sig_type=std_logic lab=xcc}
C {lab_pin.sym} -20 4300 0 0 {name=l374 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 20 4330 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4300 0 1 {name=l376 sig_type=std_logic lab=vss}
T {subtraction copy, one of five, L as the MNRC, near 17/18 of the reference, set at tt for zero residue} 360 4345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4300 0 0 {name=MNCC4 l=4u w=38.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4270 0 1 {name=l377 sig_type=std_logic lab=xcc}
C {lab_pin.sym} 380 4300 0 0 {name=l378 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 420 4330 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 4300 0 1 {name=l380 sig_type=std_logic lab=vss}
T {subtraction copy, one of five, L as the MNRC, near 17/18 of the reference, set at tt for zero residue} 760 4345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4300 0 0 {name=MNCC5 l=4u w=38.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4270 0 1 {name=l381 sig_type=std_logic lab=xcc}
C {lab_pin.sym} 780 4300 0 0 {name=l382 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 820 4330 0 1 {name=l383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 4300 0 1 {name=l384 sig_type=std_logic lab=vss}
T {cathode subtraction reference, one of four units like the MSC} 1160 4345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4300 0 0 {name=MPRC2 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4330 0 1 {name=l385 sig_type=std_logic lab=ypc}
C {lab_pin.sym} 1180 4300 0 0 {name=l386 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 1220 4270 0 1 {name=l387 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 4300 0 1 {name=l388 sig_type=std_logic lab=vdd}
T {cathode subtraction reference, one of four units like the MSC} 1560 4345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4300 0 0 {name=MPRC3 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4330 0 1 {name=l389 sig_type=std_logic lab=ypc}
C {lab_pin.sym} 1580 4300 0 0 {name=l390 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 1620 4270 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 4300 0 1 {name=l392 sig_type=std_logic lab=vdd}
T {cathode subtraction reference, one of four units like the MSC} 1960 4345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4300 0 0 {name=MPRC4 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4330 0 1 {name=l393 sig_type=std_logic lab=ypc}
C {lab_pin.sym} 1980 4300 0 0 {name=l394 sig_type=std_logic lab=bias_pc}
C {lab_pin.sym} 2020 4270 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 4300 0 1 {name=l396 sig_type=std_logic lab=vdd}
