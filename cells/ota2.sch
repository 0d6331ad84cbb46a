v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, common-mode control input} 0 -120 0 0 0.35 0.35 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=inn}
C {opin.sym} -300 0 0 0 {name=p3 lab=outp}
C {opin.sym} -300 20 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 40 0 0 {name=p5 lab=cmfb}
C {opin.sym} -300 60 0 0 {name=p6 lab=cmref}
C {ipin.sym} -300 80 0 0 {name=p7 lab=ib}
C {iopin.sym} -300 100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 5 uA bias input} 160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail 20 uA, four times the diode} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {5 uA into the PMOS diode} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1320 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS diode, a quarter of the sources} 1360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1720 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {5 uA for the PMOS cascode bias} 1760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2120 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {narrow diode sets the PMOS cascode gate low enough} 2160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=cn}
C {lab_pin.sym} 80 260 0 0 {name=l26 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {5 uA for the NMOS cascode bias} 160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l29 sig_type=std_logic lab=cn}
C {lab_pin.sym} 480 260 0 0 {name=l30 sig_type=std_logic lab=cn}
C {lab_pin.sym} 520 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {narrow diode sets the NMOS cascode gate} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l33 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 880 260 0 0 {name=l34 sig_type=std_logic lab=bp}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {5 uA for the common-mode reference} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l37 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1280 260 0 0 {name=l38 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1320 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica of the sinks at half current} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M11 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l41 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1680 260 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1720 290 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {wide, weak inversion: gm and low flicker} 1760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M12 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2120 290 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matched to M11} 2160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l49 sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 420 0 0 {name=l50 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 390 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {20 uA source} 160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 420 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l53 sig_type=std_logic lab=fp}
C {lab_pin.sym} 480 420 0 0 {name=l54 sig_type=std_logic lab=bp}
C {lab_pin.sym} 520 390 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {20 uA source} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 420 0 0 {name=l58 sig_type=std_logic lab=cp}
C {lab_pin.sym} 920 390 0 1 {name=l59 sig_type=std_logic lab=fn}
C {lab_pin.sym} 920 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {PMOS cascode} 960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 420 0 0 {name=l62 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1320 390 0 1 {name=l63 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1320 420 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {PMOS cascode} 1360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 420 0 0 {name=l66 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1720 450 0 1 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1720 420 0 1 {name=l68 sig_type=std_logic lab=vss}
T {NMOS cascode} 1760 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 420 0 0 {name=l70 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2120 450 0 1 {name=l71 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 420 0 1 {name=l72 sig_type=std_logic lab=vss}
T {NMOS cascode} 2160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l73 sig_type=std_logic lab=sn}
C {lab_pin.sym} 80 580 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 120 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {10 uA sink, gate from the common-mode loop} 160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=M20 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l77 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 580 0 0 {name=l78 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 520 610 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 580 0 1 {name=l80 sig_type=std_logic lab=vss}
T {10 uA sink, gate from the common-mode loop} 560 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 580 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 550 0 0 {name=l81 sig_type=std_logic lab=fn}
C {lab_pin.sym} 900 610 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load estimate} 940 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 580 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l83 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1300 610 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load estimate} 1340 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 580 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 610 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load estimate} 1740 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 580 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 550 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 610 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 620 0 0 0.15 0.15 {}
