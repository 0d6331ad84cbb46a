v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Passive feedforward sum at the comparator input} 0 -120 0 0 0.35 0.35 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=v1p}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=v1n}
C {ipin.sym} -300 0 0 0 {name=p3 lab=v2p}
C {ipin.sym} -300 20 0 0 {name=p4 lab=v2n}
C {opin.sym} -300 40 0 0 {name=p5 lab=outp}
C {opin.sym} -300 60 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 80 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 100 0 0 {name=p8 lab=phi1}
C {ipin.sym} -300 120 0 0 {name=p9 lab=phi1b}
C {ipin.sym} -300 140 0 0 {name=p10 lab=phi1e}
C {ipin.sym} -300 160 0 0 {name=p11 lab=phi1eb}
C {ipin.sym} -300 180 0 0 {name=p12 lab=phi2}
C {ipin.sym} -300 200 0 0 {name=p13 lab=phi2b}
C {iopin.sym} -300 220 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=a1p}
T {b1: 60 fF, top plate on the comparator side} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C2 model=cap_cmim w=9.66u l=9.66u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 130 0 0 {name=l4 sig_type=std_logic lab=a2p}
T {b2 = 2.33 b1 (140 fF) from the loop design} 540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C3 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 130 0 0 {name=l6 sig_type=std_logic lab=a1n}
T {b1, negative output side} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=C4 model=cap_cmim w=9.66u l=9.66u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 130 0 0 {name=l8 sig_type=std_logic lab=a2n}
T {b2, negative output side} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l9 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1680 100 0 0 {name=l10 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1720 130 0 1 {name=l11 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1720 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {small: tracks 100 fF in 190 ns} 1760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l13 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 2080 100 0 0 {name=l14 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2120 70 0 1 {name=l15 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 2120 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 80 260 0 0 {name=l18 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 120 290 0 1 {name=l19 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 120 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {small: tracks 100 fF in 190 ns} 160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l21 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 480 260 0 0 {name=l22 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 520 230 0 1 {name=l23 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 520 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l25 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 880 260 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 290 0 1 {name=l27 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 920 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {small: tracks 100 fF in 190 ns} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l29 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1280 260 0 0 {name=l30 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1320 230 0 1 {name=l31 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1320 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l33 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1680 260 0 0 {name=l34 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1720 290 0 1 {name=l35 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1720 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {small: tracks 100 fF in 190 ns} 1760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l37 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 2080 260 0 0 {name=l38 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2120 230 0 1 {name=l39 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 2120 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l41 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 80 420 0 0 {name=l42 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 450 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 420 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Ron about 1 kOhm: shares within the comparator's wait} 160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 420 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l45 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 480 420 0 0 {name=l46 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 520 390 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l49 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 880 420 0 0 {name=l50 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 920 450 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 420 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Ron about 1 kOhm: shares within the comparator's wait} 960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l53 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1280 420 0 0 {name=l54 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 390 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l57 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1680 420 0 0 {name=l58 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1720 450 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 420 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Ron about 1 kOhm: shares within the comparator's wait} 1760 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l61 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 2080 420 0 0 {name=l62 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2120 390 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 420 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l65 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 80 580 0 0 {name=l66 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 610 0 1 {name=l67 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 580 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Ron about 1 kOhm: shares within the comparator's wait} 160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l69 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 480 580 0 0 {name=l70 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 520 550 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 580 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 580 0 0 {name=l74 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 920 610 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {bottom-plate switch, opens at the sampling instant} 960 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 580 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 580 0 0 {name=l78 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 1320 550 0 1 {name=l79 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1360 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 580 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 580 0 0 {name=l82 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1720 610 0 1 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 580 0 1 {name=l84 sig_type=std_logic lab=vss}
T {bottom-plate switch, opens at the sampling instant} 1760 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 580 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 580 0 0 {name=l86 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 2120 550 0 1 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 740 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 710 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 770 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load estimate} 140 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 740 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 770 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load estimate} 540 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 740 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 710 0 0 {name=l93 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 900 770 0 0 {name=l94 sig_type=std_logic lab=vss}
T {MIM bottom plate and wire estimate} 940 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 740 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 710 0 0 {name=l95 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1300 770 0 0 {name=l96 sig_type=std_logic lab=vss}
T {MIM bottom plate and wire estimate} 1340 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 740 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 710 0 0 {name=l97 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1700 770 0 0 {name=l98 sig_type=std_logic lab=vss}
T {MIM bottom plate and wire estimate} 1740 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 740 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 710 0 0 {name=l99 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 2100 770 0 0 {name=l100 sig_type=std_logic lab=vss}
T {MIM bottom plate and wire estimate} 2140 780 0 0 0.15 0.15 {}
