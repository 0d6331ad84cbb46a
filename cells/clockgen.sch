v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator, two-phase non-overlapping with early phase and comparator clock} 0 -120 0 0 0.35 0.35 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -20 0 0 {name=p2 lab=phi1}
C {opin.sym} -300 0 0 0 {name=p3 lab=phi1b}
C {opin.sym} -300 20 0 0 {name=p4 lab=phi1e}
C {opin.sym} -300 40 0 0 {name=p5 lab=phi1eb}
C {opin.sym} -300 60 0 0 {name=p6 lab=phi2}
C {opin.sym} -300 80 0 0 {name=p7 lab=phi2b}
C {opin.sym} -300 100 0 0 {name=p8 lab=phic}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input buffer, minimum length} 160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input buffer} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 920 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives both NOR gates} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l13 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives both NOR gates} 1360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1720 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {series PMOS, doubled width} 1760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l21 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=late2}
C {lab_pin.sym} 2120 70 0 1 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {series PMOS, doubled width} 2160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l25 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 80 260 0 0 {name=l26 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 120 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NOR pull-down} 160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l29 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 480 260 0 0 {name=l30 sig_type=std_logic lab=late2}
C {lab_pin.sym} 520 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {NOR pull-down} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 260 0 0 {name=l34 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {series PMOS, doubled width} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l37 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 1280 260 0 0 {name=l38 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1320 230 0 1 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1320 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {series PMOS, doubled width} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l41 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 1680 260 0 0 {name=l42 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1720 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NOR pull-down} 1760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=late1}
C {lab_pin.sym} 2120 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {NOR pull-down} 2160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l49 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 80 420 0 0 {name=l50 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 120 390 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives the bottom-plate switches} 160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l53 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 480 420 0 0 {name=l54 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 520 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 420 0 1 {name=l56 sig_type=std_logic lab=vss}
T {drives the bottom-plate switches} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l57 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 880 420 0 0 {name=l58 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 920 390 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 420 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives the bottom-plate switches} 960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l61 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1280 420 0 0 {name=l62 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 1320 450 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 420 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives the bottom-plate switches} 1360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 420 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 450 0 1 {name=l65 sig_type=std_logic lab=lag1}
C {lab_pin.sym} 1680 420 0 0 {name=l66 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1720 390 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 420 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {L=1u sets about 1 ns of lag} 1760 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l69 sig_type=std_logic lab=lag1}
C {lab_pin.sym} 2080 420 0 0 {name=l70 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 2120 450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l72 sig_type=std_logic lab=vss}
T {L=1u sets about 1 ns of lag} 2160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l73 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 80 580 0 0 {name=l74 sig_type=std_logic lab=lag1}
C {lab_pin.sym} 120 550 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 580 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {phase 1 driver} 160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l77 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 480 580 0 0 {name=l78 sig_type=std_logic lab=lag1}
C {lab_pin.sym} 520 610 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 580 0 1 {name=l80 sig_type=std_logic lab=vss}
T {phase 1 driver} 560 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l81 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 880 580 0 0 {name=l82 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 550 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {complement driver} 960 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 1 {name=l85 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1280 580 0 0 {name=l86 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1320 610 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 580 0 1 {name=l88 sig_type=std_logic lab=vss}
T {complement driver} 1360 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 580 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=l89 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1680 580 0 0 {name=l90 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 1720 550 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {complement driver} 1760 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 580 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l93 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2080 580 0 0 {name=l94 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 2120 610 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 580 0 1 {name=l96 sig_type=std_logic lab=vss}
T {complement driver} 2160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l97 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 80 740 0 0 {name=l98 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 120 710 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 740 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {phase 2 driver} 160 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l101 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 480 740 0 0 {name=l102 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 520 770 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 740 0 1 {name=l104 sig_type=std_logic lab=vss}
T {phase 2 driver} 560 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 740 0 0 {name=M27 l=6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l105 sig_type=std_logic lab=phic_b}
C {lab_pin.sym} 880 740 0 0 {name=l106 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 920 710 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 740 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {L=6u: the comparator waits about 3 ns for the charge sharing} 960 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=M28 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 1 {name=l109 sig_type=std_logic lab=phic_b}
C {lab_pin.sym} 1280 740 0 0 {name=l110 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1320 770 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 740 0 1 {name=l112 sig_type=std_logic lab=vss}
T {L=6u: the comparator waits about 3 ns for the charge sharing} 1360 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 740 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l113 sig_type=std_logic lab=phic_n}
C {lab_pin.sym} 1680 740 0 0 {name=l114 sig_type=std_logic lab=phic_b}
C {lab_pin.sym} 1720 710 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 740 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {series PMOS of the comparator-clock NOR, doubled width} 1760 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 740 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l117 sig_type=std_logic lab=phic}
C {lab_pin.sym} 2080 740 0 0 {name=l118 sig_type=std_logic lab=phic_b}
C {lab_pin.sym} 2120 770 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 740 0 1 {name=l120 sig_type=std_logic lab=vss}
T {drives the comparator tail and resets} 2160 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=M29 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l121 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 900 0 0 {name=l122 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 120 870 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 900 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {L=3u sets the non-overlap gap} 160 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M30 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l125 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 900 0 0 {name=l126 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 520 930 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l128 sig_type=std_logic lab=vss}
T {L=3u sets the non-overlap gap} 560 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M31 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l129 sig_type=std_logic lab=late1}
C {lab_pin.sym} 880 900 0 0 {name=l130 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 870 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 900 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {L=3u sets the non-overlap gap} 960 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=M32 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l133 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1280 900 0 0 {name=l134 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1320 930 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 900 0 1 {name=l136 sig_type=std_logic lab=vss}
T {L=3u sets the non-overlap gap} 1360 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=M33 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 930 0 1 {name=l137 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1680 900 0 0 {name=l138 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1720 870 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 900 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {L=3u sets the non-overlap gap} 1760 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M34 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l141 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2080 900 0 0 {name=l142 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2120 930 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l144 sig_type=std_logic lab=vss}
T {L=3u sets the non-overlap gap} 2160 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1060 0 0 {name=M35 l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1090 0 1 {name=l145 sig_type=std_logic lab=late2}
C {lab_pin.sym} 80 1060 0 0 {name=l146 sig_type=std_logic lab=d2}
C {lab_pin.sym} 120 1030 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1060 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {L=3u sets the non-overlap gap} 160 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1060 0 0 {name=M36 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l149 sig_type=std_logic lab=late2}
C {lab_pin.sym} 480 1060 0 0 {name=l150 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 1090 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1060 0 1 {name=l152 sig_type=std_logic lab=vss}
T {L=3u sets the non-overlap gap} 560 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1060 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l153 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 900 1090 0 0 {name=l154 sig_type=std_logic lab=vss}
T {wire load estimate} 940 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1060 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1030 0 0 {name=l155 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1300 1090 0 0 {name=l156 sig_type=std_logic lab=vss}
T {wire load estimate} 1340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1060 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l157 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1700 1090 0 0 {name=l158 sig_type=std_logic lab=vss}
T {wire load estimate} 1740 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1060 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1030 0 0 {name=l159 sig_type=std_logic lab=phic}
C {lab_pin.sym} 2100 1090 0 0 {name=l160 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1260 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1290 0 1 {name=l161 sig_type=std_logic lab=phic}
C {lab_pin.sym} 80 1260 0 0 {name=l162 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 120 1230 0 1 {name=l163 sig_type=std_logic lab=phic_n}
C {lab_pin.sym} 120 1260 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {series PMOS of the comparator-clock NOR, doubled width} 160 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1260 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l165 sig_type=std_logic lab=phic}
C {lab_pin.sym} 480 1260 0 0 {name=l166 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 520 1290 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1260 0 1 {name=l168 sig_type=std_logic lab=vss}
T {ends the decision on the clock edge, before phase 2 falls and well before phi1e rises} 560 1300 0 0 0.15 0.15 {}
