v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator OTA} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA from ib pin} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MT l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail 60 uA, 6:1 from the diode} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=fa}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair, weak inversion for gm, short L keeps Cgs off vref} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input pair, weak inversion for gm, short L keeps Cgs off vref} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA l=1u w=84u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {70 uA fold source, 7:1, above the tail so the fold never starves} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPB l=1u w=84u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {70 uA fold source, 7:1, above the tail so the fold never starves} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCA l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {cascode, 40 uA branch} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MCB l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 270 0 1 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode, 40 uA branch} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNA l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 sig_type=std_logic lab=first}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 330 0 1 {name=l35 sig_type=std_logic lab=xa}
C {lab_pin.sym} 620 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {mirror cascode, 40 uA, wide for swing} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 330 0 1 {name=l39 sig_type=std_logic lab=xb}
C {lab_pin.sym} 920 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {mirror cascode, 40 uA, wide for swing} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MMA l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirror output, first-stage output side} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MMB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {mirror input on the inn side, so stage 1 is non-inverting from inn} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MO l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {output stage, sinks the energy current with gate drive to spare} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPO l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {80 uA output pull-up, slews vint back to vref within the 40 ns reset} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RZ w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l57 sig_type=std_logic lab=first}
C {lab_pin.sym} 600 630 0 1 {name=l58 sig_type=std_logic lab=zero}
T {nulling resistor, moves the Miller zero left} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l59 sig_type=std_logic lab=zero}
C {lab_pin.sym} 900 630 0 1 {name=l60 sig_type=std_logic lab=out}
T {Miller cap 2.4 pF, sets crossover near 40 MHz} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {10 uA to PMOS reference} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MBP l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 600 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {PMOS reference diode} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l72 sig_type=std_logic lab=vss}
T {10 uA for PMOS cascode bias} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MBPC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l73 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 280 900 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {low-density diode sets fold node headroom} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MB3 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l77 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 580 900 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 870 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA for NMOS cascode bias} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MBNC l=1.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l81 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 880 900 0 0 {name=l82 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {low-density diode keeps mirror out of triode} 940 830 0 0 0.2 0.2 {}
C {parax_cap.sym} 1200 900 0 0 {name=CW1 gnd=vss value=10f m=1}
C {lab_pin.sym} 1200 890 0 1 {name=l85 sig_type=std_logic lab=out}
T {wire estimate, output route} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=CBPC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 930 0 1 {name=l87 sig_type=std_logic lab=vbpc}
T {1 pF holds the cascode gate while the fold nodes slew after a reset} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CBNC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l88 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 0 1230 0 1 {name=l89 sig_type=std_logic lab=vss}
T {1 pF holds the mirror cascode gate for the same reason} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CBP model=cap_cmim w=82u l=82u m=2 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1230 0 1 {name=l91 sig_type=std_logic lab=vbp}
T {20 pF decouples vbp from vdd. The output edge at reset kicks vbp through the Cgd of MPO, and the pull-up current error then settles with the diode's 10 ns, so the bigger cap keeps the 40 ns residue under 0.3 mV} 340 1130 0 0 0.2 0.2 {}
