v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch} 0 -120 0 0 0.35 0.35 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 0 0 0 {name=p3 lab=clk}
C {opin.sym} -300 20 0 0 {name=p4 lab=bit}
C {opin.sym} -300 40 0 0 {name=p5 lab=bitb}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.26u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {L=0.26u halves offset against minimum length} 160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2 l=0.26u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clocked tail, strong for a fast decision} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l13 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=op}
C {lab_pin.sym} 1320 130 0 1 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {regenerative NMOS} 1360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l17 sig_type=std_logic lab=op}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=on}
C {lab_pin.sym} 1720 130 0 1 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {regenerative NMOS} 1760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l21 sig_type=std_logic lab=on}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=op}
C {lab_pin.sym} 2120 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {regenerative PMOS} 2160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 80 260 0 0 {name=l26 sig_type=std_logic lab=on}
C {lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {regenerative PMOS} 160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 260 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {output reset} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 880 260 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output reset} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 260 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {inner node reset, clears memory} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1680 260 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1720 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {inner node reset, clears memory} 1760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l45 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=on}
C {lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum load on the regenerative node} 2160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l49 sig_type=std_logic lab=onb}
C {lab_pin.sym} 80 420 0 0 {name=l50 sig_type=std_logic lab=on}
C {lab_pin.sym} 120 450 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 420 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum load on the regenerative node} 160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 420 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l53 sig_type=std_logic lab=opb}
C {lab_pin.sym} 480 420 0 0 {name=l54 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 390 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {minimum load on the regenerative node} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l57 sig_type=std_logic lab=opb}
C {lab_pin.sym} 880 420 0 0 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 450 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 420 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum load on the regenerative node} 960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l61 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1280 420 0 0 {name=l62 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1320 390 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 420 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {restores the low-active set} 1360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l65 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1680 420 0 0 {name=l66 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1720 450 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 420 0 1 {name=l68 sig_type=std_logic lab=vss}
T {restores the low-active set} 1760 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l69 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2080 420 0 0 {name=l70 sig_type=std_logic lab=opb}
C {lab_pin.sym} 2120 390 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 420 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {restores the low-active reset} 2160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l73 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 80 580 0 0 {name=l74 sig_type=std_logic lab=opb}
C {lab_pin.sym} 120 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {restores the low-active reset} 160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 580 0 0 {name=l78 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 520 550 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {NAND pull-up} 560 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 580 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 550 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {NAND pull-up} 960 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 1 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 580 0 0 {name=l86 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1320 610 0 1 {name=l87 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 580 0 1 {name=l88 sig_type=std_logic lab=vss}
T {series NMOS, doubled width} 1360 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 580 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l89 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1680 580 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 610 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 580 0 1 {name=l92 sig_type=std_logic lab=vss}
T {series NMOS, doubled width} 1760 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 580 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 580 0 0 {name=l94 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2120 550 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 580 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {NAND pull-up} 2160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 80 740 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 710 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 740 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {NAND pull-up} 160 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 480 740 0 0 {name=l102 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 520 770 0 1 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 740 0 1 {name=l104 sig_type=std_logic lab=vss}
T {series NMOS, doubled width} 560 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 740 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 710 0 1 {name=l105 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 740 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 770 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 740 0 1 {name=l108 sig_type=std_logic lab=vss}
T {series NMOS, doubled width} 960 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 740 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l109 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1280 740 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 710 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 740 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {drives the DAC steering gates} 1360 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 740 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 710 0 1 {name=l113 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1680 740 0 0 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 770 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 740 0 1 {name=l116 sig_type=std_logic lab=vss}
T {drives the DAC steering gates} 1760 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 740 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l117 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 2080 740 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 710 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 740 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {drives the DAC steering gates} 2160 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l121 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 80 900 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 930 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {drives the DAC steering gates} 160 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l125 sig_type=std_logic lab=op}
C {lab_pin.sym} 500 930 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire load estimate} 540 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l127 sig_type=std_logic lab=on}
C {lab_pin.sym} 900 930 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate} 940 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l129 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1300 930 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire load estimate, input pair drain} 1340 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 900 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l131 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 930 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire load estimate, input pair drain} 1740 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l133 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100 930 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire load estimate, tail node} 2140 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1060 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1030 0 0 {name=l135 sig_type=std_logic lab=bit}
C {lab_pin.sym} 100 1090 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire load estimate} 140 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 1060 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=l137 sig_type=std_logic lab=bitb}
C {lab_pin.sym} 500 1090 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate} 540 1100 0 0 0.15 0.15 {}
