v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v1 limit of the search edge, on in calibration mode only} -400 -320 0 0 0.4 0.4 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=v1p}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=v1n}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vgp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vgn}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=nref}
C {ipin.sym} -400 -140 0 0 {name=p6 lab=cal}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=vss}
T {Enable: the gate line follows nref in calibration mode and sits at vss otherwise} -400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l1 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} -280 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local inverter} -240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 240 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local inverter} 280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=M3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l9 sig_type=std_logic lab=nref}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=cal}
C {lab_pin.sym} 760 30 0 1 {name=l11 sig_type=std_logic lab=ng}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {gate line switch, no DC current} 800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1320 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 170 0 0 {name=M5 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 140 0 1 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} -320 170 0 0 {name=l18 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -280 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 170 0 1 {name=l20 sig_type=std_logic lab=vss}
T {holds every NMOS mirror off} -240 210 0 0 0.18 0.18 {}
T {Regulation loads and PMOS reference, Idac copied as the DAC copies it} -400 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 520 0 0 {name=M6 w=0.3u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l21 sig_type=std_logic lab=pl}
C {lab_pin.sym} -320 520 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 550 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 520 0 1 {name=l24 sig_type=std_logic lab=vss}
T {about Idac/16 for the regulation loads} -240 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=M7 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 550 0 1 {name=l25 sig_type=std_logic lab=pl}
C {lab_pin.sym} 200 520 0 0 {name=l26 sig_type=std_logic lab=pl}
C {lab_pin.sym} 240 490 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 520 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {load bias diode} 280 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 520 0 0 {name=M8 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 550 0 1 {name=l29 sig_type=std_logic lab=pl}
C {lab_pin.sym} 720 520 0 0 {name=l30 sig_type=std_logic lab=cal}
C {lab_pin.sym} 760 490 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 520 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {off: loads at vdd} 800 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M9 w=6u l=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l33 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1240 520 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matched to the DAC's M12} 1320 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 690 0 0 {name=M10 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 660 0 1 {name=l37 sig_type=std_logic lab=pr}
C {lab_pin.sym} -320 690 0 0 {name=l38 sig_type=std_logic lab=gr}
C {lab_pin.sym} -280 720 0 1 {name=l39 sig_type=std_logic lab=xr}
C {lab_pin.sym} -280 690 0 1 {name=l40 sig_type=std_logic lab=vss}
T {regulated cascode, as the DAC's M11} -240 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 690 0 0 {name=M11 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 1 {name=l41 sig_type=std_logic lab=gr}
C {lab_pin.sym} 200 690 0 0 {name=l42 sig_type=std_logic lab=xr}
C {lab_pin.sym} 240 720 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 690 0 1 {name=l44 sig_type=std_logic lab=vss}
T {regulation amplifier, as the DAC's M13} 280 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 690 0 0 {name=M12 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 720 0 1 {name=l45 sig_type=std_logic lab=gr}
C {lab_pin.sym} 720 690 0 0 {name=l46 sig_type=std_logic lab=pl}
C {lab_pin.sym} 760 660 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 690 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {its load} 800 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 690 0 0 {name=M13 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 720 0 1 {name=l49 sig_type=std_logic lab=xpd}
C {lab_pin.sym} 1240 690 0 0 {name=l50 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1280 660 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 690 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {PMOS reference, as the DAC's M1} 1320 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 860 0 0 {name=M14 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 890 0 1 {name=l53 sig_type=std_logic lab=pa}
C {lab_pin.sym} -320 860 0 0 {name=l54 sig_type=std_logic lab=pr}
C {lab_pin.sym} -280 830 0 1 {name=l55 sig_type=std_logic lab=xpd}
C {lab_pin.sym} -280 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {cascode, as the DAC's M2} -240 900 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 220 860 0 0 {name=R1 w=0.5e-6 l=62.5e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 830 0 1 {name=l57 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 890 0 1 {name=l58 sig_type=std_logic lab=pr}
T {cascode gate 0.13 V below pa, as the DAC's R1} 280 900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 860 0 0 {name=M15 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 890 0 1 {name=l59 sig_type=std_logic lab=pa}
C {lab_pin.sym} 720 860 0 0 {name=l60 sig_type=std_logic lab=cal}
C {lab_pin.sym} 760 830 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 860 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {off: PMOS copies at vdd} 800 900 0 0 0.18 0.18 {}
T {Threshold, positive side: v1p shifted down and v1n up by Idac times 61.6 kOhm each} -400 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1210 0 0 {name=M16 w=6u l=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1180 0 1 {name=l63 sig_type=std_logic lab=xa}
C {lab_pin.sym} -320 1210 0 0 {name=l64 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 1240 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1210 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Idac sink, matched to the DAC's M12} -240 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1210 0 0 {name=M17 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1180 0 1 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 1210 0 0 {name=l68 sig_type=std_logic lab=ga}
C {lab_pin.sym} 240 1240 0 1 {name=l69 sig_type=std_logic lab=xa}
C {lab_pin.sym} 240 1210 0 1 {name=l70 sig_type=std_logic lab=vss}
T {regulated cascode} 280 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1210 0 0 {name=M18 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1180 0 1 {name=l71 sig_type=std_logic lab=ga}
C {lab_pin.sym} 720 1210 0 0 {name=l72 sig_type=std_logic lab=xa}
C {lab_pin.sym} 760 1240 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1210 0 1 {name=l74 sig_type=std_logic lab=vss}
T {regulation amplifier} 800 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1210 0 0 {name=M19 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1240 0 1 {name=l75 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1240 1210 0 0 {name=l76 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1280 1180 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1210 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {its load} 1320 1250 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 1380 0 0 {name=R2 w=2e-6 l=476.1e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1350 0 1 {name=l79 sig_type=std_logic lab=v1p}
C {lab_pin.sym} -300 1410 0 1 {name=l80 sig_type=std_logic lab=ta}
T {0.616 R at 2 um like the input resistors, so the level is about 1.24 Idac R} -240 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1380 0 0 {name=M20 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1410 0 1 {name=l81 sig_type=std_logic lab=ya}
C {lab_pin.sym} 200 1380 0 0 {name=l82 sig_type=std_logic lab=pa}
C {lab_pin.sym} 240 1350 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1380 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Idac source, as the DAC's M3} 280 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1380 0 0 {name=M21 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1410 0 1 {name=l85 sig_type=std_logic lab=ua}
C {lab_pin.sym} 720 1380 0 0 {name=l86 sig_type=std_logic lab=pr}
C {lab_pin.sym} 760 1350 0 1 {name=l87 sig_type=std_logic lab=ya}
C {lab_pin.sym} 760 1380 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {cascode, as the DAC's M4} 800 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 1380 0 0 {name=R3 w=2e-6 l=476.1e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1350 0 1 {name=l89 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1260 1410 0 1 {name=l90 sig_type=std_logic lab=v1n}
T {0.616 R; its current returns the one R2 draws} 1320 1420 0 0 0.18 0.18 {}
T {Threshold, negative side} -400 1640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1730 0 0 {name=M22 w=6u l=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1700 0 1 {name=l91 sig_type=std_logic lab=xb}
C {lab_pin.sym} -320 1730 0 0 {name=l92 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 1760 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1730 0 1 {name=l94 sig_type=std_logic lab=vss}
T {Idac sink} -240 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1730 0 0 {name=M23 w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1700 0 1 {name=l95 sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1730 0 0 {name=l96 sig_type=std_logic lab=gb}
C {lab_pin.sym} 240 1760 0 1 {name=l97 sig_type=std_logic lab=xb}
C {lab_pin.sym} 240 1730 0 1 {name=l98 sig_type=std_logic lab=vss}
T {regulated cascode} 280 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1730 0 0 {name=M24 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1700 0 1 {name=l99 sig_type=std_logic lab=gb}
C {lab_pin.sym} 720 1730 0 0 {name=l100 sig_type=std_logic lab=xb}
C {lab_pin.sym} 760 1760 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1730 0 1 {name=l102 sig_type=std_logic lab=vss}
T {regulation amplifier} 800 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1730 0 0 {name=M25 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1760 0 1 {name=l103 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1240 1730 0 0 {name=l104 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1280 1700 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1730 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {its load} 1320 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 1900 0 0 {name=R4 w=2e-6 l=476.1e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1870 0 1 {name=l107 sig_type=std_logic lab=v1n}
C {lab_pin.sym} -300 1930 0 1 {name=l108 sig_type=std_logic lab=tb}
T {0.616 R} -240 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1900 0 0 {name=M26 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1930 0 1 {name=l109 sig_type=std_logic lab=yb}
C {lab_pin.sym} 200 1900 0 0 {name=l110 sig_type=std_logic lab=pa}
C {lab_pin.sym} 240 1870 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1900 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {Idac source} 280 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1900 0 0 {name=M27 w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1930 0 1 {name=l113 sig_type=std_logic lab=ub}
C {lab_pin.sym} 720 1900 0 0 {name=l114 sig_type=std_logic lab=pr}
C {lab_pin.sym} 760 1870 0 1 {name=l115 sig_type=std_logic lab=yb}
C {lab_pin.sym} 760 1900 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {cascode} 800 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 1900 0 0 {name=R5 w=2e-6 l=476.1e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1870 0 1 {name=l117 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1260 1930 0 1 {name=l118 sig_type=std_logic lab=v1p}
T {0.616 R} 1320 1940 0 0 0.18 0.18 {}
T {Preamplifiers, gain about 10, inputs near vcm at the level} -400 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2250 0 0 {name=M28 w=3u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2220 0 1 {name=l119 sig_type=std_logic lab=sa}
C {lab_pin.sym} -320 2250 0 0 {name=l120 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 2280 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2250 0 1 {name=l122 sig_type=std_logic lab=vss}
T {2 uA tail} -240 2290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2250 0 0 {name=M29 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2220 0 1 {name=l123 sig_type=std_logic lab=oa1}
C {lab_pin.sym} 200 2250 0 0 {name=l124 sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 2280 0 1 {name=l125 sig_type=std_logic lab=sa}
C {lab_pin.sym} 240 2250 0 1 {name=l126 sig_type=std_logic lab=vss}
T {weak inversion for gain} 280 2290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2250 0 0 {name=M30 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2220 0 1 {name=l127 sig_type=std_logic lab=oa2}
C {lab_pin.sym} 720 2250 0 0 {name=l128 sig_type=std_logic lab=ua}
C {lab_pin.sym} 760 2280 0 1 {name=l129 sig_type=std_logic lab=sa}
C {lab_pin.sym} 760 2250 0 1 {name=l130 sig_type=std_logic lab=vss}
T {matched to M29} 800 2290 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 2250 0 0 {name=R6 w=0.5e-6 l=800e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2220 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2280 0 1 {name=l132 sig_type=std_logic lab=oa1}
T {load} 1320 2290 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 2420 0 0 {name=R7 w=0.5e-6 l=800e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 2390 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 2450 0 1 {name=l134 sig_type=std_logic lab=oa2}
T {load} -240 2460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2420 0 0 {name=M31 w=1.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2390 0 1 {name=l135 sig_type=std_logic lab=sb}
C {lab_pin.sym} 200 2420 0 0 {name=l136 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 2450 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2420 0 1 {name=l138 sig_type=std_logic lab=vss}
T {2 uA tail} 280 2460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2420 0 0 {name=M32 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2390 0 1 {name=l139 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 720 2420 0 0 {name=l140 sig_type=std_logic lab=tb}
C {lab_pin.sym} 760 2450 0 1 {name=l141 sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 2420 0 1 {name=l142 sig_type=std_logic lab=vss}
T {weak inversion for gain} 800 2460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2420 0 0 {name=M33 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l143 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 1240 2420 0 0 {name=l144 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1280 2450 0 1 {name=l145 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1280 2420 0 1 {name=l146 sig_type=std_logic lab=vss}
T {matched to M32} 1320 2460 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 2590 0 0 {name=R8 w=0.5e-6 l=800e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 2560 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 2620 0 1 {name=l148 sig_type=std_logic lab=ob1}
T {load} -240 2630 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 220 2590 0 0 {name=R9 w=0.5e-6 l=800e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 2560 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2620 0 1 {name=l150 sig_type=std_logic lab=ob2}
T {load} 280 2630 0 0 0.18 0.18 {}
T {Steering, 6 uA into the virtual grounds: sourced into one, sunk from the other} -400 2850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2940 0 0 {name=M34 w=4.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2910 0 1 {name=l151 sig_type=std_logic lab=qa}
C {lab_pin.sym} -320 2940 0 0 {name=l152 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 2970 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2940 0 1 {name=l154 sig_type=std_logic lab=vss}
T {6 uA tail, above the 4.2 uA a period can need} -240 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2940 0 0 {name=M35 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2910 0 1 {name=l155 sig_type=std_logic lab=da}
C {lab_pin.sym} 200 2940 0 0 {name=l156 sig_type=std_logic lab=oa2}
C {lab_pin.sym} 240 2970 0 1 {name=l157 sig_type=std_logic lab=qa}
C {lab_pin.sym} 240 2940 0 1 {name=l158 sig_type=std_logic lab=vss}
T {takes the tail past the level} 280 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2940 0 0 {name=M36 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2910 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2940 0 0 {name=l160 sig_type=std_logic lab=oa1}
C {lab_pin.sym} 760 2970 0 1 {name=l161 sig_type=std_logic lab=qa}
C {lab_pin.sym} 760 2940 0 1 {name=l162 sig_type=std_logic lab=vss}
T {dumps it below the level} 800 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2940 0 0 {name=M37 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 1 {name=l163 sig_type=std_logic lab=da}
C {lab_pin.sym} 1240 2940 0 0 {name=l164 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 2910 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2940 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {output mirror diode} 1320 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3110 0 0 {name=M38 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 3140 0 1 {name=l167 sig_type=std_logic lab=da}
C {lab_pin.sym} -320 3110 0 0 {name=l168 sig_type=std_logic lab=cal}
C {lab_pin.sym} -280 3080 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3110 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {off: gate at vdd} -240 3150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3110 0 0 {name=M39 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3140 0 1 {name=l171 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 200 3110 0 0 {name=l172 sig_type=std_logic lab=da}
C {lab_pin.sym} 240 3080 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 3110 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {sources into vgn, so v1p falls} 280 3150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 3110 0 0 {name=M54 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3140 0 1 {name=l175 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 720 3110 0 0 {name=l176 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 760 3080 0 1 {name=l177 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 760 3110 0 1 {name=l178 sig_type=std_logic lab=srcn}
T {series switch, well on its source: stacked off devices leak less} 800 3150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3110 0 0 {name=M40 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3140 0 1 {name=l179 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1240 3110 0 0 {name=l180 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 3080 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3110 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {copy for the sink} 1320 3150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3280 0 0 {name=M41 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3250 0 1 {name=l183 sig_type=std_logic lab=ea}
C {lab_pin.sym} -320 3280 0 0 {name=l184 sig_type=std_logic lab=ea}
C {lab_pin.sym} -280 3310 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3280 0 1 {name=l186 sig_type=std_logic lab=vss}
T {sink mirror diode} -240 3320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3280 0 0 {name=M42 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3250 0 1 {name=l187 sig_type=std_logic lab=ea}
C {lab_pin.sym} 200 3280 0 0 {name=l188 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 240 3310 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3280 0 1 {name=l190 sig_type=std_logic lab=vss}
T {off: gate at vss} 280 3320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3280 0 0 {name=M43 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3250 0 1 {name=l191 sig_type=std_logic lab=snkp}
C {lab_pin.sym} 720 3280 0 0 {name=l192 sig_type=std_logic lab=ea}
C {lab_pin.sym} 760 3310 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 3280 0 1 {name=l194 sig_type=std_logic lab=vss}
T {sinks from vgp, so v1n rises} 800 3320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3280 0 0 {name=M55 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3250 0 1 {name=l195 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1240 3280 0 0 {name=l196 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1280 3310 0 1 {name=l197 sig_type=std_logic lab=snkp}
C {lab_pin.sym} 1280 3280 0 1 {name=l198 sig_type=std_logic lab=vss}
T {series switch: 23 nA of off leakage at fast_hot without it} 1320 3320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3450 0 0 {name=M44 w=4.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3420 0 1 {name=l199 sig_type=std_logic lab=qb}
C {lab_pin.sym} -320 3450 0 0 {name=l200 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 3480 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3450 0 1 {name=l202 sig_type=std_logic lab=vss}
T {6 uA tail} -240 3490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3450 0 0 {name=M45 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3420 0 1 {name=l203 sig_type=std_logic lab=db}
C {lab_pin.sym} 200 3450 0 0 {name=l204 sig_type=std_logic lab=ob2}
C {lab_pin.sym} 240 3480 0 1 {name=l205 sig_type=std_logic lab=qb}
C {lab_pin.sym} 240 3450 0 1 {name=l206 sig_type=std_logic lab=vss}
T {takes the tail past the level} 280 3490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3450 0 0 {name=M46 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3420 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 3450 0 0 {name=l208 sig_type=std_logic lab=ob1}
C {lab_pin.sym} 760 3480 0 1 {name=l209 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 3450 0 1 {name=l210 sig_type=std_logic lab=vss}
T {dumps it below the level} 800 3490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3450 0 0 {name=M47 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3480 0 1 {name=l211 sig_type=std_logic lab=db}
C {lab_pin.sym} 1240 3450 0 0 {name=l212 sig_type=std_logic lab=db}
C {lab_pin.sym} 1280 3420 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3450 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {output mirror diode} 1320 3490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3620 0 0 {name=M48 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 3650 0 1 {name=l215 sig_type=std_logic lab=db}
C {lab_pin.sym} -320 3620 0 0 {name=l216 sig_type=std_logic lab=cal}
C {lab_pin.sym} -280 3590 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 3620 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {off: gate at vdd} -240 3660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3620 0 0 {name=M49 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3650 0 1 {name=l219 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 200 3620 0 0 {name=l220 sig_type=std_logic lab=db}
C {lab_pin.sym} 240 3590 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 3620 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {sources into vgp, so v1n falls} 280 3660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 3620 0 0 {name=M56 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3650 0 1 {name=l223 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 720 3620 0 0 {name=l224 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 760 3590 0 1 {name=l225 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 760 3620 0 1 {name=l226 sig_type=std_logic lab=srcp}
T {series switch, well on its source} 800 3660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3620 0 0 {name=M50 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3650 0 1 {name=l227 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1240 3620 0 0 {name=l228 sig_type=std_logic lab=db}
C {lab_pin.sym} 1280 3590 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3620 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {copy for the sink} 1320 3660 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3790 0 0 {name=M51 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 3760 0 1 {name=l231 sig_type=std_logic lab=eb}
C {lab_pin.sym} -320 3790 0 0 {name=l232 sig_type=std_logic lab=eb}
C {lab_pin.sym} -280 3820 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3790 0 1 {name=l234 sig_type=std_logic lab=vss}
T {sink mirror diode} -240 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3790 0 0 {name=M52 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3760 0 1 {name=l235 sig_type=std_logic lab=eb}
C {lab_pin.sym} 200 3790 0 0 {name=l236 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 240 3820 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 3790 0 1 {name=l238 sig_type=std_logic lab=vss}
T {off: gate at vss} 280 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3790 0 0 {name=M53 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3760 0 1 {name=l239 sig_type=std_logic lab=snkn}
C {lab_pin.sym} 720 3790 0 0 {name=l240 sig_type=std_logic lab=eb}
C {lab_pin.sym} 760 3820 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 3790 0 1 {name=l242 sig_type=std_logic lab=vss}
T {sinks from vgn, so v1p rises} 800 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3790 0 0 {name=M57 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3760 0 1 {name=l243 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1240 3790 0 0 {name=l244 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1280 3820 0 1 {name=l245 sig_type=std_logic lab=snkn}
C {lab_pin.sym} 1280 3790 0 1 {name=l246 sig_type=std_logic lab=vss}
T {series switch} 1320 3830 0 0 0.18 0.18 {}
