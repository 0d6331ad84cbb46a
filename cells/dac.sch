v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC: complementary cascoded current steering, 1 bit} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=bit}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=bitb}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=cal}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=iref_src}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=iref_snk}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {PMOS reference diode, Idac from iref_src} -400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 w=32u l=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l1 sig_type=std_logic lab=xpd}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=pa}
C {lab_pin.sym} -280 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long for low output conductance near 0.15 V} -240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=iref_src}
C {lab_pin.sym} 240 -30 0 1 {name=l7 sig_type=std_logic lab=xpd}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {wide cascode: low Vsg leaves M1 its headroom} 280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 0 0 0 {name=R1 w=0.5e-6 l=39e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=iref_src}
T {20 kOhm: cascode gate 0.08 V below pa; narrow for little substrate capacitance} 800 40 0 0 0.18 0.18 {}
T {PMOS source, steered, gate from the filtered line of the k = 8 diode} -400 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 310 0 0 {name=M3 w=32u l=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 340 0 1 {name=l11 sig_type=std_logic lab=xps}
C {lab_pin.sym} -320 310 0 0 {name=l12 sig_type=std_logic lab=pa2_f}
C {lab_pin.sym} -280 280 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 310 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {1/8 of M36} -240 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 310 0 0 {name=M4 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 340 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 200 310 0 0 {name=l16 sig_type=std_logic lab=pk_src}
C {lab_pin.sym} 240 280 0 1 {name=l17 sig_type=std_logic lab=xps}
C {lab_pin.sym} 240 310 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {1/8 of M37} 280 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 310 0 0 {name=M5 w=2u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 340 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 310 0 0 {name=l20 sig_type=std_logic lab=bit}
C {lab_pin.sym} 760 280 0 1 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 310 0 1 {name=l22 sig_type=std_logic lab=sp}
T {on for bit = 0, well at sp} 800 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 310 0 0 {name=M6 w=2u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 340 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 310 0 0 {name=l24 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 1280 280 0 1 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 310 0 1 {name=l26 sig_type=std_logic lab=sp}
T {on for bit = 1} 1320 350 0 0 0.18 0.18 {}
T {NMOS reference diode, Idac from iref_snk, regulated} -400 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=M7 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 590 0 1 {name=l27 sig_type=std_logic lab=iref_snk}
C {lab_pin.sym} -320 620 0 0 {name=l28 sig_type=std_logic lab=gdg}
C {lab_pin.sym} -280 650 0 1 {name=l29 sig_type=std_logic lab=xnd}
C {lab_pin.sym} -280 620 0 1 {name=l30 sig_type=std_logic lab=vss}
T {regulated cascode} -240 660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 620 0 0 {name=M8 w=6u l=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 590 0 1 {name=l31 sig_type=std_logic lab=xnd}
C {lab_pin.sym} 200 620 0 0 {name=l32 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 650 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 620 0 1 {name=l34 sig_type=std_logic lab=vss}
T {mirror input, keeps iref_snk below 0.45 V} 280 660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 620 0 0 {name=M9 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 590 0 1 {name=l35 sig_type=std_logic lab=gd}
C {lab_pin.sym} 720 620 0 0 {name=l36 sig_type=std_logic lab=xnd}
C {lab_pin.sym} 760 650 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 620 0 1 {name=l38 sig_type=std_logic lab=vss}
T {sets xnd to one Vgs at 0.25 uA} 800 660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 620 0 0 {name=M10 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l39 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1240 620 0 0 {name=l40 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1280 590 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 620 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Idac/16 load} 1320 660 0 0 0.18 0.18 {}
T {NMOS sink, regulated, steered, gate from the filtered line of the k = 8 diode} -400 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 930 0 0 {name=M11 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 900 0 1 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} -320 930 0 0 {name=l44 sig_type=std_logic lab=gsg}
C {lab_pin.sym} -280 960 0 1 {name=l45 sig_type=std_logic lab=xns}
C {lab_pin.sym} -280 930 0 1 {name=l46 sig_type=std_logic lab=vss}
T {regulated: at slow_cold the switch is saturated and sn follows bit} -240 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 930 0 0 {name=M12 w=6u l=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 900 0 1 {name=l47 sig_type=std_logic lab=xns}
C {lab_pin.sym} 200 930 0 0 {name=l48 sig_type=std_logic lab=ng2_f}
C {lab_pin.sym} 240 960 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 930 0 1 {name=l50 sig_type=std_logic lab=vss}
T {1/8 of M41} 280 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 930 0 0 {name=M13 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 900 0 1 {name=l51 sig_type=std_logic lab=gs}
C {lab_pin.sym} 720 930 0 0 {name=l52 sig_type=std_logic lab=xns}
C {lab_pin.sym} 760 960 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 930 0 1 {name=l54 sig_type=std_logic lab=vss}
T {matched to M9} 800 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 930 0 0 {name=M14 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 960 0 1 {name=l55 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1240 930 0 0 {name=l56 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1280 900 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 930 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {matched to M10} 1320 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=M15 w=4u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1070 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} -320 1100 0 0 {name=l60 sig_type=std_logic lab=bit}
C {lab_pin.sym} -280 1130 0 1 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} -280 1100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {on for bit = 1; wide for 0.48 V of drive} -240 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=M16 w=4u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 1100 0 0 {name=l64 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 240 1130 0 1 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 1100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {on for bit = 0} 280 1140 0 0 0.18 0.18 {}
T {Calibration cell, Idac/32 while cal = 1} -400 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1410 0 0 {name=M17 w=0.9u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1440 0 1 {name=l67 sig_type=std_logic lab=xcp}
C {lab_pin.sym} -320 1410 0 0 {name=l68 sig_type=std_logic lab=pa}
C {lab_pin.sym} -280 1380 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1410 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {1/32 of M3, narrowed for the narrow-width gain} -240 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1410 0 0 {name=M18 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1440 0 1 {name=l71 sig_type=std_logic lab=cp}
C {lab_pin.sym} 200 1410 0 0 {name=l72 sig_type=std_logic lab=iref_src}
C {lab_pin.sym} 240 1380 0 1 {name=l73 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 240 1410 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {1/32 of M4} 280 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1410 0 0 {name=M19 w=1u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1440 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 1410 0 0 {name=l76 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 760 1380 0 1 {name=l77 sig_type=std_logic lab=cp}
C {lab_pin.sym} 760 1410 0 1 {name=l78 sig_type=std_logic lab=cp}
T {sources into outp} 800 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1410 0 0 {name=M20 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1380 0 1 {name=l79 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1240 1410 0 0 {name=l80 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1280 1440 0 1 {name=l81 sig_type=std_logic lab=xcn}
C {lab_pin.sym} 1280 1410 0 1 {name=l82 sig_type=std_logic lab=vss}
T {shares the regulated gate of M11} 1320 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1580 0 0 {name=M21 w=0.38u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1550 0 1 {name=l83 sig_type=std_logic lab=xcn}
C {lab_pin.sym} -320 1580 0 0 {name=l84 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 1610 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1580 0 1 {name=l86 sig_type=std_logic lab=vss}
T {1/32 of M12 by simulation} -240 1620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1580 0 0 {name=M22 w=1u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1550 0 1 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 1580 0 0 {name=l88 sig_type=std_logic lab=cal}
C {lab_pin.sym} 240 1610 0 1 {name=l89 sig_type=std_logic lab=cn}
C {lab_pin.sym} 240 1580 0 1 {name=l90 sig_type=std_logic lab=vss}
T {sinks from outn} 280 1620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1580 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1610 0 1 {name=l91 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 720 1580 0 0 {name=l92 sig_type=std_logic lab=cal}
C {lab_pin.sym} 760 1550 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1580 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {local inverter for M19} 800 1620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1580 0 0 {name=M24 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 1 {name=l95 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1240 1580 0 0 {name=l96 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1280 1610 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1580 0 1 {name=l98 sig_type=std_logic lab=vss}
T {local inverter} 1320 1620 0 0 0.18 0.18 {}
T {Wire load estimates} -400 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 1890 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 1860 0 1 {name=l99 sig_type=std_logic lab=sp}
C {lab_pin.sym} -300 1920 0 1 {name=l100 sig_type=std_logic lab=vss}
T {switch node} -240 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 220 1890 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 1860 0 1 {name=l101 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 1920 0 1 {name=l102 sig_type=std_logic lab=vss}
T {switch node} 280 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 740 1890 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 740 1860 0 1 {name=l103 sig_type=std_logic lab=pa}
C {lab_pin.sym} 740 1920 0 1 {name=l104 sig_type=std_logic lab=vss}
T {gate line} 800 1930 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1890 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1860 0 1 {name=l105 sig_type=std_logic lab=iref_src}
C {lab_pin.sym} 1260 1920 0 1 {name=l106 sig_type=std_logic lab=vss}
T {port} 1320 1930 0 0 0.18 0.18 {}
T {Loop-gain probes, 0 V: a wire in use, the series injection point of the loop-gain bench} -400 2130 0 0 0.3 0.3 {}
C {vsource.sym} -300 2220 0 0 {name=Vpa value=0 savecurrent=false}
C {lab_pin.sym} -300 2190 0 1 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} -300 2250 0 1 {name=l108 sig_type=std_logic lab=pa}
T {PMOS diode loop} -240 2260 0 0 0.18 0.18 {}
C {vsource.sym} 220 2220 0 0 {name=Vsnk value=0 savecurrent=false}
C {lab_pin.sym} 220 2190 0 1 {name=l109 sig_type=std_logic lab=iref_snk}
C {lab_pin.sym} 220 2250 0 1 {name=l110 sig_type=std_logic lab=ng}
T {NMOS diode loop} 280 2260 0 0 0.18 0.18 {}
C {vsource.sym} 740 2220 0 0 {name=Vgd value=0 savecurrent=false}
C {lab_pin.sym} 740 2190 0 1 {name=l111 sig_type=std_logic lab=gd}
C {lab_pin.sym} 740 2250 0 1 {name=l112 sig_type=std_logic lab=gdg}
T {regulation loop of M7} 800 2260 0 0 0.18 0.18 {}
C {vsource.sym} 1260 2220 0 0 {name=Vgs value=0 savecurrent=false}
C {lab_pin.sym} 1260 2190 0 1 {name=l113 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1260 2250 0 1 {name=l114 sig_type=std_logic lab=gsg}
T {regulation loop of M11} 1320 2260 0 0 0.18 0.18 {}
T {Gate-line filters} -400 2430 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -300 2520 0 0 {name=R2 w=0.5e-6 l=735e-6 body=vdd model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 2490 0 1 {name=l115 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -300 2550 0 1 {name=l116 sig_type=std_logic lab=pa2_f}
T {2 MOhm: 0.8 kHz with C5; short, as M3 gate leakage drops across it} -240 2560 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 220 2520 0 0 {name=C5 w=258e-6 l=258e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 220 2490 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2550 0 1 {name=l118 sig_type=std_logic lab=pa2_f}
T {100 pF to vdd: the PMOS gate follows the supply; kT/C sets the size} 280 2560 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 740 2520 0 0 {name=R3 w=0.5e-6 l=1470e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 2490 0 1 {name=l119 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 740 2550 0 1 {name=l120 sig_type=std_logic lab=ng2_f}
T {4 MOhm: 0.7 kHz with C6} 800 2560 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2520 0 0 {name=C6 w=200e-6 l=200e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 2490 0 1 {name=l121 sig_type=std_logic lab=ng2_f}
C {lab_pin.sym} 1260 2550 0 1 {name=l122 sig_type=std_logic lab=vss}
T {60 pF to vss} 1320 2560 0 0 0.18 0.18 {}
T {Start-up bypass of the gate-line filters} -400 2740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2830 0 0 {name=M25 w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2860 0 1 {name=l123 sig_type=std_logic lab=tm}
C {lab_pin.sym} -320 2830 0 0 {name=l124 sig_type=std_logic lab=pa}
C {lab_pin.sym} -280 2800 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 2830 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {about Idac/64 into the timer} -240 2870 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 220 2830 0 0 {name=C7 w=42e-6 l=42e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 220 2800 0 1 {name=l127 sig_type=std_logic lab=tm}
C {lab_pin.sym} 220 2860 0 1 {name=l128 sig_type=std_logic lab=vss}
T {2.6 pF: the bypass opens 18 to 25 us after Idac appears, once the k = 8 diodes have settled} 280 2870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2830 0 0 {name=M26 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2860 0 1 {name=l129 sig_type=std_logic lab=byp}
C {lab_pin.sym} 720 2830 0 0 {name=l130 sig_type=std_logic lab=tm}
C {lab_pin.sym} 760 2800 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 2830 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {long: little crowbar current on the slow ramp} 800 2870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2830 0 0 {name=M27 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2800 0 1 {name=l133 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1240 2830 0 0 {name=l134 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1280 2860 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2830 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3000 0 0 {name=M28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 3030 0 1 {name=l137 sig_type=std_logic lab=bypb}
C {lab_pin.sym} -320 3000 0 0 {name=l138 sig_type=std_logic lab=byp}
C {lab_pin.sym} -280 2970 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3000 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3000 0 0 {name=M29 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2970 0 1 {name=l141 sig_type=std_logic lab=bypb}
C {lab_pin.sym} 200 3000 0 0 {name=l142 sig_type=std_logic lab=byp}
C {lab_pin.sym} 240 3030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3000 0 0 {name=M31 w=64u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 1 {name=l149 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1240 3000 0 0 {name=l150 sig_type=std_logic lab=bypb}
C {lab_pin.sym} 1280 2970 0 1 {name=l151 sig_type=std_logic lab=pa2_f}
C {lab_pin.sym} 1280 3000 0 1 {name=l152 sig_type=std_logic lab=pa2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3170 0 0 {name=M32 w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3140 0 1 {name=l153 sig_type=std_logic lab=ng2}
C {lab_pin.sym} -320 3170 0 0 {name=l154 sig_type=std_logic lab=byp}
C {lab_pin.sym} -280 3200 0 1 {name=l155 sig_type=std_logic lab=ng2_f}
C {lab_pin.sym} -280 3170 0 1 {name=l156 sig_type=std_logic lab=vss}
T {bypass of R3: NMOS only, its junctions to vss like C6} -240 3210 0 0 0.18 0.18 {}
T {Filter drivers: each line is driven by a diode carrying eight times Idac, so the filter capacitors settle within the start-up} -400 3400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3490 0 0 {name=M34 w=64u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3460 0 1 {name=l161 sig_type=std_logic lab=pk_src}
C {lab_pin.sym} -320 3490 0 0 {name=l162 sig_type=std_logic lab=gkg}
C {lab_pin.sym} -280 3520 0 1 {name=l163 sig_type=std_logic lab=xk}
C {lab_pin.sym} -280 3490 0 1 {name=l164 sig_type=std_logic lab=vss}
T {8 x M7, regulated: pk_src follows vdd} -240 3530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3490 0 0 {name=M35 w=48u l=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3460 0 1 {name=l165 sig_type=std_logic lab=xk}
C {lab_pin.sym} 200 3490 0 0 {name=l166 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 3520 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3490 0 1 {name=l168 sig_type=std_logic lab=vss}
T {8 x M8: 8 Idac from the NMOS diode} 280 3530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 3490 0 0 {name=M36 w=256u l=8u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3520 0 1 {name=l169 sig_type=std_logic lab=xpk}
C {lab_pin.sym} 720 3490 0 0 {name=l170 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 760 3460 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 3490 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {8 x M3} 800 3530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3490 0 0 {name=M37 w=256u l=0.5u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3520 0 1 {name=l173 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1240 3490 0 0 {name=l174 sig_type=std_logic lab=pk_src}
C {lab_pin.sym} 1280 3460 0 1 {name=l175 sig_type=std_logic lab=xpk}
C {lab_pin.sym} 1280 3490 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {8 x M4} 1320 3530 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 3660 0 0 {name=R4 w=4e-6 l=39e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 3630 0 1 {name=l177 sig_type=std_logic lab=pd2}
C {lab_pin.sym} -300 3690 0 1 {name=l178 sig_type=std_logic lab=pk_src}
T {R1/8: the same cascode gate drop} -240 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3660 0 0 {name=M42 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3630 0 1 {name=l179 sig_type=std_logic lab=gk}
C {lab_pin.sym} 200 3660 0 0 {name=l180 sig_type=std_logic lab=xk}
C {lab_pin.sym} 240 3690 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3660 0 1 {name=l182 sig_type=std_logic lab=vss}
T {regulates xk like M9} 280 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 3660 0 0 {name=M43 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3690 0 1 {name=l183 sig_type=std_logic lab=gk}
C {lab_pin.sym} 720 3660 0 0 {name=l184 sig_type=std_logic lab=pa}
C {lab_pin.sym} 760 3630 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 3660 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {load, matched to M10} 800 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3660 0 0 {name=C8 model=cparasitic C=38f spiceprefix=X}
C {lab_pin.sym} 1260 3630 0 1 {name=l187 sig_type=std_logic lab=gk}
C {lab_pin.sym} 1260 3690 0 1 {name=l188 sig_type=std_logic lab=vss}
T {margin of the regulation loop} 1320 3700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3830 0 0 {name=M38 w=256u l=8u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 3860 0 1 {name=l189 sig_type=std_logic lab=xpn}
C {lab_pin.sym} -320 3830 0 0 {name=l190 sig_type=std_logic lab=pa}
C {lab_pin.sym} -280 3800 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3830 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {8 x M1: 8 Idac from the PMOS diode} -240 3870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3830 0 0 {name=M39 w=256u l=0.5u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3860 0 1 {name=l193 sig_type=std_logic lab=nk}
C {lab_pin.sym} 200 3830 0 0 {name=l194 sig_type=std_logic lab=iref_src}
C {lab_pin.sym} 240 3800 0 1 {name=l195 sig_type=std_logic lab=xpn}
C {lab_pin.sym} 240 3830 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {8 x M2} 280 3870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3830 0 0 {name=M40 w=64u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3800 0 1 {name=l197 sig_type=std_logic lab=nk}
C {lab_pin.sym} 720 3830 0 0 {name=l198 sig_type=std_logic lab=gdg}
C {lab_pin.sym} 760 3860 0 1 {name=l199 sig_type=std_logic lab=xk2}
C {lab_pin.sym} 760 3830 0 1 {name=l200 sig_type=std_logic lab=vss}
T {8 x M7, on the regulated gate of M7} 800 3870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3830 0 0 {name=M41 w=48u l=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3800 0 1 {name=l201 sig_type=std_logic lab=xk2}
C {lab_pin.sym} 1240 3830 0 0 {name=l202 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 1280 3860 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3830 0 1 {name=l204 sig_type=std_logic lab=vss}
T {8 x M12} 1320 3870 0 0 0.18 0.18 {}
C {vsource.sym} -300 4000 0 0 {name=Vpa2 value=0 savecurrent=false}
C {lab_pin.sym} -300 3970 0 1 {name=l205 sig_type=std_logic lab=pd2}
C {lab_pin.sym} -300 4030 0 1 {name=l206 sig_type=std_logic lab=pa2}
T {PMOS filter-driver diode loop} -240 4040 0 0 0.18 0.18 {}
C {vsource.sym} 220 4000 0 0 {name=Vng2 value=0 savecurrent=false}
C {lab_pin.sym} 220 3970 0 1 {name=l207 sig_type=std_logic lab=nk}
C {lab_pin.sym} 220 4030 0 1 {name=l208 sig_type=std_logic lab=ng2}
T {NMOS filter-driver diode loop} 280 4040 0 0 0.18 0.18 {}
C {vsource.sym} 740 4000 0 0 {name=Vgk value=0 savecurrent=false}
C {lab_pin.sym} 740 3970 0 1 {name=l209 sig_type=std_logic lab=gk}
C {lab_pin.sym} 740 4030 0 1 {name=l210 sig_type=std_logic lab=gkg}
T {regulation loop of M34} 800 4040 0 0 0.18 0.18 {}
T {bypass of R2: PMOS in its own well on pa2, so its junctions do not load pa2_f to vss} 1320 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3000 0 0 {name=M30 w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2970 0 1 {name=l145 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 720 3000 0 0 {name=l146 sig_type=std_logic lab=byp}
C {lab_pin.sym} 760 3030 0 1 {name=l147 sig_type=std_logic lab=pa2_f}
C {lab_pin.sym} 760 3000 0 1 {name=l148 sig_type=std_logic lab=vss}
T {narrow, as its junction on pa2_f to vss moves the line with the supply; it carries the last 0.1 V at slow_cold} 800 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4000 0 0 {name=M44 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4030 0 1 {name=l211 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1240 4000 0 0 {name=l212 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1280 3970 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 4000 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {latches tm high once the bypass opens: one clean edge, and a Newton operating point with the bypass open} 1320 4040 0 0 0.18 0.18 {}
