v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p101 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p102 lab=anode}
C {iopin.sym} -300 -210 0 0 {name=p103 lab=cathode}
C {iopin.sym} -300 -180 0 0 {name=p104 lab=gate_pa}
C {iopin.sym} -300 -150 0 0 {name=p105 lab=gate_na}
C {iopin.sym} -300 -120 0 0 {name=p106 lab=gate_nc}
C {iopin.sym} -300 -90 0 0 {name=p107 lab=gate_pc}
C {iopin.sym} -300 -60 0 0 {name=p108 lab=drain_a}
C {iopin.sym} -300 -30 0 0 {name=p109 lab=drain_c}
T {anode bias unit, 1 of 4, L=2u for matching} -40 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIA1 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=anode}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {anode bias unit, 1 of 4, L=2u for matching} 360 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MIA2 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=anode}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {anode bias unit, 1 of 4, L=2u for matching} 760 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIA3 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=anode}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {anode bias unit, 1 of 4, L=2u for matching} 1160 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIA4 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=anode}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {anode subtraction unit, 1 of 4, L=4u against VT mismatch, 30u fingers for VDSAT 0.21V at ff 70C} 1560 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSA1 l=4u w=300u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {anode subtraction unit, 1 of 4, L=4u against VT mismatch, 30u fingers for VDSAT 0.21V at ff 70C} 1960 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSA2 l=4u w=300u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {anode subtraction unit, 1 of 4, L=4u against VT mismatch, 30u fingers for VDSAT 0.21V at ff 70C} -40 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSA3 l=4u w=300u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {anode subtraction unit, 1 of 4, L=4u against VT mismatch, 30u fingers for VDSAT 0.21V at ff 70C} 360 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSA4 l=4u w=300u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {common gate, wide for near-weak-inversion gm and a small swing at 4.5mA, well on source} 760 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MCA l=0.2u w=2400u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=cg_a}
C {lab_pin.sym} 820 270 0 1 {name=l35 sig_type=std_logic lab=anode}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=anode}
T {booster at 60uA for Zin at 1MHz, 5u fingers as in the bias replica} 1160 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MBA l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=cg_a}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=anode}
C {lab_pin.sym} 1220 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {booster load, 60uA from the filtered gate, L and density as the MSA} 1560 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MLA l=4u w=42.3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=cg_a}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {dominant pole of the boost loop, 96p so booster noise scaled by 320p/96p stays small} 1960 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CCA model=cap_cmim w=127u l=127u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l45 sig_type=std_logic lab=cg_a}
C {lab_pin.sym} 2000 330 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {cathode bias unit, 1 of 4, L=4u against VT mismatch, 20u fingers for VDSAT 0.25V at ff 70C} -40 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MIC1 l=4u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=cathode}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {cathode bias unit, 1 of 4, L=4u against VT mismatch, 20u fingers for VDSAT 0.25V at ff 70C} 360 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MIC2 l=4u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l51 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 380 600 0 0 {name=l52 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {cathode bias unit, 1 of 4, L=4u against VT mismatch, 20u fingers for VDSAT 0.25V at ff 70C} 760 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MIC3 l=4u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l55 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 780 600 0 0 {name=l56 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 820 630 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l58 sig_type=std_logic lab=vss}
T {cathode bias unit, 1 of 4, L=4u against VT mismatch, 20u fingers for VDSAT 0.25V at ff 70C} 1160 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MIC4 l=4u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l59 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 1180 600 0 0 {name=l60 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 1220 630 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {cathode subtraction unit, 1 of 4} 1560 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MSC1 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l63 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 1580 600 0 0 {name=l64 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {cathode subtraction unit, 1 of 4} 1960 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MSC2 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l67 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 1980 600 0 0 {name=l68 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 2020 570 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {cathode subtraction unit, 1 of 4} -40 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSC3 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} -20 900 0 0 {name=l72 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {cathode subtraction unit, 1 of 4} 360 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSC4 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l75 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 380 900 0 0 {name=l76 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 420 870 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {common gate, wide for near-weak-inversion gm and a small swing at 4.5mA} 760 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MCC l=0.2u w=1200u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l79 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 780 900 0 0 {name=l80 sig_type=std_logic lab=cg_c}
C {lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 820 900 0 1 {name=l82 sig_type=std_logic lab=vss}
T {booster at 60uA for Zin at 1MHz, 4u fingers as in the bias replica} 1160 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MBC l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l83 sig_type=std_logic lab=cg_c}
C {lab_pin.sym} 1180 900 0 0 {name=l84 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 1220 930 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l86 sig_type=std_logic lab=vss}
T {booster load, 60uA from the filtered gate} 1560 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MLC l=2u w=56.46u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l87 sig_type=std_logic lab=cg_c}
C {lab_pin.sym} 1580 900 0 0 {name=l88 sig_type=std_logic lab=gate_pc}
C {lab_pin.sym} 1620 870 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {dominant pole of the boost loop, 96p so booster noise scaled by 320p/96p stays small} 1960 945 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CCC model=cap_cmim w=127u l=127u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l91 sig_type=std_logic lab=cg_c}
C {lab_pin.sym} 2000 930 0 0 {name=l92 sig_type=std_logic lab=vss}
