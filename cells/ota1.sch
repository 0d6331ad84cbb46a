v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA, fully differential} -200 -260 0 0 0.35 0.35 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=vcm}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=ib}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode for the 5 uA input; NMOS mirrors use 4u x 4u fingers of 2.5 uA} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2.5 uA for the PMOS cascode bias} 70 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {strong-inversion diode: the PMOS cascode gate leaves the loads 0.2 V or more} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {copy of M3 feeds the NMOS cascode bias} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=vss}
T {diode on the tail: the pair keeps about 0.1 V of Vds at any input level} 70 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=pload}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2.5 uA for the fixed-load bias} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=pload}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=pload}
C {lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {diode, one finger of the fixed loads} 70 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M8 l=4u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail, 22.5 uA: 20 uA for the pair and 2.5 uA through M5} 70 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M15 l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=pload}
C {lab_pin.sym} 1020 30 0 1 {name=l35 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {fixed three quarters of the load, 7.5 uA; large against flicker noise} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M16 l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l38 sig_type=std_logic lab=pload}
C {lab_pin.sym} 2020 30 0 1 {name=l39 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 2020 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matched to M15} 2070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l42 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 190 0 1 {name=l43 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 1020 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {controlled quarter of the load, 2.5 uA; small, so the CMFB node stays fast} 1070 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 160 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2020 190 0 1 {name=l47 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 2020 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matched to M17} 2070 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M13 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l49 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 980 320 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 350 0 1 {name=l51 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 1020 320 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {PMOS cascode} 1070 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=M14 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l53 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 1980 320 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 350 0 1 {name=l55 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 2020 320 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matched to M13} 2070 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=M11 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l57 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 980 480 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 510 0 1 {name=l59 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1020 480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {NMOS cascode: the NMOS output resistance alone limits a stage to 30 dB} 1070 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=M12 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l61 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 1980 480 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 510 0 1 {name=l63 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 2020 480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matched to M11} 2070 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=M9 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l65 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 980 640 0 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 670 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 640 0 1 {name=l68 sig_type=std_logic lab=vss}
T {input pair, 160 um2 each against flicker noise, weak inversion at 10 uA} 1070 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=M10 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l69 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1980 640 0 0 {name=l70 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 670 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 640 0 1 {name=l72 sig_type=std_logic lab=vss}
T {matched to M9} 2070 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M19 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l74 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 3020 30 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3020 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {driver, 40 uA; wide for a low Vsg, so the first stage has room at 1.08 V} 3070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 160 0 0 {name=M20 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 160 0 0 {name=l78 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 3020 190 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3020 160 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {matched to M19} 3070 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 320 0 0 {name=M21 l=4u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2980 320 0 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3020 350 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 320 0 1 {name=l84 sig_type=std_logic lab=vss}
T {sink, 40 uA; the swing leaves it 0.19 V at 1.08 V, so no cascode} 3070 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 480 0 0 {name=M22 l=4u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2980 480 0 0 {name=l86 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3020 510 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {matched to M21} 3070 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 640 0 0 {name=R1 w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 610 0 1 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3000 670 0 1 {name=l90 sig_type=std_logic lab=zerop}
T {nulling resistor, 4 kOhm against 1.4 kOhm of 1/gm: zero above the crossover} 3050 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3650 640 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3650 610 0 1 {name=l91 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 3650 670 0 1 {name=l92 sig_type=std_logic lab=stage1p}
T {Miller capacitor, 1.35 pF} 3700 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=R2 w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 770 0 1 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3000 830 0 1 {name=l94 sig_type=std_logic lab=zeron}
T {matched to R1} 3050 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3650 800 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3650 770 0 1 {name=l95 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 3650 830 0 1 {name=l96 sig_type=std_logic lab=stage1n}
T {matched to C1} 3700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 960 0 0 {name=R3 w=0.5u l=600u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 930 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 990 0 1 {name=l98 sig_type=std_logic lab=sense}
T {output common-mode sense, 300 kOhm, a light load} 1050 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 960 0 0 {name=C3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 930 0 1 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1650 990 0 1 {name=l100 sig_type=std_logic lab=sense}
T {bypass keeps the sense wideband} 1700 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1120 0 0 {name=R4 w=0.5u l=600u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1090 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 1150 0 1 {name=l102 sig_type=std_logic lab=sense}
T {matched to R3} 1050 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 1120 0 0 {name=C4 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1090 0 1 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1650 1150 0 1 {name=l104 sig_type=std_logic lab=sense}
T {matched to C3} 1700 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1280 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1280 0 0 {name=l106 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 1310 0 1 {name=l107 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 1280 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {diode, one finger of the controlled loads} 1070 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1280 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1280 0 0 {name=l110 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2020 1310 0 1 {name=l111 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2020 1280 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {dummy diode balances the pair} 2070 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=M24 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l113 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 1440 0 0 {name=l114 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 1470 0 1 {name=l115 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 1020 1440 0 1 {name=l116 sig_type=std_logic lab=vss}
T {CMFB pair, wide for a low Vgs: its tail keeps headroom at 1.08 V} 1070 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1440 0 0 {name=M25 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l117 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1980 1440 0 0 {name=l118 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 1470 0 1 {name=l119 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 2020 1440 0 1 {name=l120 sig_type=std_logic lab=vss}
T {matched to M24} 2070 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=M23 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l121 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 980 1600 0 0 {name=l122 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 1630 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {5 uA, 2.5 uA per side} 1070 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1890 0 1 {name=l125 sig_type=std_logic lab=stage1p}
C {lab_pin.sym} 0 1950 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire load, first-stage output} 50 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1920 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 450 1890 0 1 {name=l127 sig_type=std_logic lab=stage1n}
C {lab_pin.sym} 450 1950 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire load, first-stage output} 500 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1920 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 1890 0 1 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 1950 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire load, output} 1050 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1920 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1450 1890 0 1 {name=l131 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1450 1950 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire load, output} 1500 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1920 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1890 0 1 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2000 1950 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire load, input} 2050 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2450 1920 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2450 1890 0 1 {name=l135 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2450 1950 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire load, input} 2500 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1920 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1890 0 1 {name=l137 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3000 1950 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire load, sense node} 3050 1910 0 0 0.2 0.2 {}
