v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leading-edge comparator} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -110 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -80 0 0 {name=p5 lab=ib}
C {ipin.sym} 0 -50 0 0 {name=p6 lab=hyst_en}
C {ipin.sym} 0 -20 0 0 {name=p7 lab=cmp_rst}
C {opin.sym} 0 10 0 0 {name=p8 lab=trig}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RREFT w=1e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 0 1 {name=l10 sig_type=std_logic lab=lref}
T {reference divider top. Sets the loads high enough that the comparator tail keeps 100 mV at ss_cold, and the DAC droop stays near 50 mV} 450 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RREFB w=1e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l11 sig_type=std_logic lab=lref}
C {lab_pin.sym} 400 230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {divider bottom, sets the load nodes near VDD/2 at code 32} 450 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CREF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l13 sig_type=std_logic lab=lref}
C {lab_pin.sym} 400 430 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1.35 pF filter, reference pole near 30 MHz} 450 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RLOADP w=1e-6 l=25.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 630 0 1 {name=l16 sig_type=std_logic lab=lref}
T {load p, 6.7 kohm for an 80 MHz pole on about 0.3 pF} 450 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RLOADN w=1e-6 l=25.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 1 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 830 0 1 {name=l18 sig_type=std_logic lab=lref}
T {load n, same geometry as load p} 450 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MBIAS l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 1400 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 1430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {bias diode for the 10 uA from ib_cmp, fed through RBIAS} 450 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MTAIL1 l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 380 1600 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 1630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {preamp tail, 16 fingers of the diode for 160 uA} 450 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MTAIL2 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 380 1800 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 1830 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second stage tail, 8x the diode for 80 uA} 450 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MINP l=0.6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l33 sig_type=std_logic lab=pan}
C {lab_pin.sym} 380 2000 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 2030 0 1 {name=l35 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 420 2000 0 1 {name=l36 sig_type=std_logic lab=vss}
T {input pair, 9.6 um2 for 1.8 mV offset sigma, balanced against the load pole} 450 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MINN l=0.6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l37 sig_type=std_logic lab=pap}
C {lab_pin.sym} 380 2200 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 2230 0 1 {name=l39 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 420 2200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {input pair, same as MINP} 450 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=RPAN w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l42 sig_type=std_logic lab=pan}
T {preamp load, 5 kohm at 80 uA, gain near 7 with a faster output pole} 870 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 820 200 0 0 {name=RPAP w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l44 sig_type=std_logic lab=pap}
T {preamp load, same as RPAN} 870 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=MS2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 400 0 0 {name=l46 sig_type=std_logic lab=pap}
C {lab_pin.sym} 840 430 0 1 {name=l47 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 840 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {second pair, short L for speed} 870 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=MS2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l49 sig_type=std_logic lab=s2m}
C {lab_pin.sym} 800 600 0 0 {name=l50 sig_type=std_logic lab=pan}
C {lab_pin.sym} 840 630 0 1 {name=l51 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 840 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {second pair, same as MS2P} 870 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 800 0 0 {name=MS2D l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 830 0 1 {name=l53 sig_type=std_logic lab=s2m}
C {lab_pin.sym} 800 800 0 0 {name=l54 sig_type=std_logic lab=s2m}
C {lab_pin.sym} 840 770 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {mirror diode of the second stage} 870 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1000 0 0 {name=MS2O l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1030 0 1 {name=l57 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 1000 0 0 {name=l58 sig_type=std_logic lab=s2m}
C {lab_pin.sym} 840 970 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1000 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {mirror output, s2 falls when inp is above inn} 870 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1200 0 0 {name=MPRST1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1230 0 1 {name=l61 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 800 1200 0 0 {name=l62 sig_type=std_logic lab=cmp_rst}
C {lab_pin.sym} 840 1170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {own reset buffer} 870 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1400 0 0 {name=MNRST1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l65 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 800 1400 0 0 {name=l66 sig_type=std_logic lab=cmp_rst}
C {lab_pin.sym} 840 1430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {own reset buffer} 870 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1600 0 0 {name=MPRST2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1630 0 1 {name=l69 sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 800 1600 0 0 {name=l70 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 840 1570 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {own reset buffer} 870 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1800 0 0 {name=MNRST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l73 sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 800 1800 0 0 {name=l74 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 840 1830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {own reset buffer} 870 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2000 0 0 {name=MPHEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2030 0 1 {name=l77 sig_type=std_logic lab=hen_n}
C {lab_pin.sym} 800 2000 0 0 {name=l78 sig_type=std_logic lab=hyst_en}
C {lab_pin.sym} 840 1970 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2000 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {own hysteresis enable buffer} 870 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2200 0 0 {name=MNHEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l81 sig_type=std_logic lab=hen_n}
C {lab_pin.sym} 800 2200 0 0 {name=l82 sig_type=std_logic lab=hyst_en}
C {lab_pin.sym} 840 2230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 2200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {own hysteresis enable buffer} 870 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MNOR1A l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l85 sig_type=std_logic lab=nor1x}
C {lab_pin.sym} 1220 0 0 0 {name=l86 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 -30 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {copy of MS2D, carries its 40 uA when s2 is at balance} 1290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MNOR1B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l89 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1220 200 0 0 {name=l90 sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 1260 170 0 1 {name=l91 sig_type=std_logic lab=nor1x}
C {lab_pin.sym} 1260 200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {reset PMOS, wide to keep its drop small} 1290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MNOR1C l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l93 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1220 400 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {sink of 6 diode fingers (30 uA). 3/4 of MNOR1A puts the trip near the s2 balance point} 1290 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MNOR1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l97 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1220 600 0 0 {name=l98 sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 1260 630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {NOR pull-down, reset} 1290 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MPFIRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l101 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1220 800 0 0 {name=l102 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1260 770 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {inverter, sized for the trig driver load} 1290 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=MNFIRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l105 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1220 1000 0 0 {name=l106 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1260 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {inverter, sized for the trig driver load} 1290 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MPTRIG l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 1 {name=l109 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1220 1200 0 0 {name=l110 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1260 1170 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1200 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {drives the logic input and wire} 1290 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1400 0 0 {name=MNTRIG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l113 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1220 1400 0 0 {name=l114 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1260 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {drives the logic input and wire} 1290 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=MNOR2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1630 0 1 {name=l117 sig_type=std_logic lab=nor2x}
C {lab_pin.sym} 1220 1600 0 0 {name=l118 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1260 1570 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {NOR of fire_n and hen_n} 1290 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1800 0 0 {name=MNOR2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1830 0 1 {name=l121 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 1220 1800 0 0 {name=l122 sig_type=std_logic lab=hen_n}
C {lab_pin.sym} 1260 1770 0 1 {name=l123 sig_type=std_logic lab=nor2x}
C {lab_pin.sym} 1260 1800 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {NOR series PMOS} 1290 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2000 0 0 {name=MNOR2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l125 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 1220 2000 0 0 {name=l126 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1260 2030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {NOR pull-down} 1290 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2200 0 0 {name=MNOR2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 1 {name=l129 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 1220 2200 0 0 {name=l130 sig_type=std_logic lab=hen_n}
C {lab_pin.sym} 1260 2230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 2200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {NOR pull-down} 1290 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=MPHOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=l133 sig_type=std_logic lab=hys_off}
C {lab_pin.sym} 1640 0 0 0 {name=l134 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 1680 -30 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {complement for the dump switch} 1710 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 200 0 0 {name=MNHOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 170 0 1 {name=l137 sig_type=std_logic lab=hys_off}
C {lab_pin.sym} 1640 200 0 0 {name=l138 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 1680 230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {complement for the dump switch} 1710 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 400 0 0 {name=MHYS l=7u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l141 sig_type=std_logic lab=hys}
C {lab_pin.sym} 1640 400 0 0 {name=l142 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1680 430 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 400 0 1 {name=l144 sig_type=std_logic lab=vss}
T {hysteresis current, about 0.2 V_pe, long L to scale down from the diode} 1710 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 600 0 0 {name=MHYSON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l145 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1640 600 0 0 {name=l146 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 1680 630 0 1 {name=l147 sig_type=std_logic lab=hys}
C {lab_pin.sym} 1680 600 0 1 {name=l148 sig_type=std_logic lab=vss}
T {sinks from load n while trig is high} 1710 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 800 0 0 {name=MHYSDUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l149 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1640 800 0 0 {name=l150 sig_type=std_logic lab=hys_off}
C {lab_pin.sym} 1680 830 0 1 {name=l151 sig_type=std_logic lab=hys}
C {lab_pin.sym} 1680 800 0 1 {name=l152 sig_type=std_logic lab=vss}
T {steers the current into load p while trig is low, so hys stays near the load level and gives no kick when MHYSON takes over} 1710 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1000 0 0 {name=MHYSCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l153 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1640 1000 0 0 {name=l154 sig_type=std_logic lab=hys_off}
C {lab_pin.sym} 1680 1030 0 1 {name=l155 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1680 1000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {dummy with both ends on load n, switched against MHYSON. Its charge outweighs the switch, so the kick at the edge helps the decision} 1710 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=MHYSCC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l900 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2060 1000 0 0 {name=l901 sig_type=std_logic lab=hys_on}
C {lab_pin.sym} 2100 1030 0 1 {name=l902 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2100 1000 0 1 {name=l903 sig_type=std_logic lab=vss}
T {dummy with both ends on load p, switched against MHYSDUMP, for the same reason} 2130 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1660 1200 0 0 {name=RBIAS w=0.5e-6 l=10e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1660 1170 0 1 {name=l157 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1660 1230 0 1 {name=l158 sig_type=std_logic lab=nb}
T {5 kohm lifts the ib pin about 50 mV above the diode, so it stays above 0.3 V at ff_cold without more tail overdrive} 1710 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1400 0 0 {name=MCLAMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l159 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1640 1400 0 0 {name=l160 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1680 1430 0 1 {name=l161 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1680 1400 0 1 {name=l162 sig_type=std_logic lab=vss}
T {clamps s2 near 0.75 V while idle to shorten its recovery. Off at balance (VGS about 0.2 V)} 1710 1440 0 0 0.15 0.15 {}
