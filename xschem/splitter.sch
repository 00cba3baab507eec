v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current splitter} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p101 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p102 lab=drain_a}
C {iopin.sym} -300 -210 0 0 {name=p103 lab=drain_c}
C {iopin.sym} -300 -180 0 0 {name=p104 lab=gate_pa}
C {iopin.sym} -300 -150 0 0 {name=p105 lab=gate_na}
C {iopin.sym} -300 -120 0 0 {name=p106 lab=gate_nc}
C {iopin.sym} -300 -90 0 0 {name=p107 lab=gate_pc}
C {iopin.sym} -300 -60 0 0 {name=p108 lab=vk_pa}
C {iopin.sym} -300 -30 0 0 {name=p109 lab=vk_na}
C {iopin.sym} -300 0 0 0 {name=p110 lab=vk_nc}
C {iopin.sym} -300 30 0 0 {name=p111 lab=vk_pc}
C {iopin.sym} -300 60 0 0 {name=p112 lab=tim_c}
C {iopin.sym} -300 90 0 0 {name=p113 lab=tim_a}
C {iopin.sym} -300 120 0 0 {name=p114 lab=ener}
T {mirror input, wide for the 4.5mA peak} -40 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDA l=0.25u w=100u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {timing copy 1:1} 360 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MTA l=0.25u w=100u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ta}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode, density of the bias replica} 760 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MKTA l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=tim_a}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=ta}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {energy copy 1:100, one finger} 1160 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MEA l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {energy cascode, 16u so that 45u at 250 pC leaves it saturated} 1560 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MKEA l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vk_na}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {flip mirror input, 40u for a low V_dsat at 45u} 1960 45 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MFA l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {flip mirror output, sources into ener, matches MFA} -40 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MGA l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=ener}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {timing cancel, 100/450 of a bias unit} 360 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MXA l=2u w=88.89u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=xta}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 420 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode, matches the bias reference VDS} 760 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MXKA l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=tim_a}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=vk_pa}
C {lab_pin.sym} 820 270 0 1 {name=l35 sig_type=std_logic lab=xta}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {energy cancel, widened with the MSA, length trimmed for zero quiet ener at tt} 1160 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MYA l=12.17u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=ener}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {mirror input, wide for the 4.5mA peak} 1560 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MDC l=0.25u w=250u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {timing copy 1:1} 1960 345 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MTC l=0.25u w=250u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cascode, density of the bias replica} -40 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MKTC l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=tim_c}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vk_pc}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=tc}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {energy copy 1:100, one finger, straight into ener, which the integrator holds} 360 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MEC l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=ener}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=drain_c}
C {lab_pin.sym} 420 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {timing cancel, 100/450 of a bias unit} 1160 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MXC l=4u w=44.44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=xtc}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode, matches the bias reference VDS} 1560 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MXKC l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=tim_c}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vk_nc}
C {lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=xtc}
C {lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {energy cancel, widened with the MIC, length trimmed for zero quiet ener at tt} 1960 645 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MYC l=12.9u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 sig_type=std_logic lab=ener}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=gate_nc}
C {lab_pin.sym} 2020 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=vss}
