v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary 4-bit feedback capacitor array, one side} -200 -260 0 0 0.35 0.35 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vg}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=d0}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=d1}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=d2}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=d3}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {inverter for the complement of d0} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=d0}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {inverter, NMOS half} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {series switch at the virtual ground, L=0.5u for the lower threshold; 2u for 1 unit(s), so every branch has the same Ron C} 70 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l13 sig_type=std_logic lab=vg}
C {lab_pin.sym} 880 160 0 0 {name=l14 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} 920 190 0 1 {name=l15 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 920 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half, twice the NMOS width} 970 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 sig_type=std_logic lab=plate0}
C {lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} 20 350 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 320 0 1 {name=l20 sig_type=std_logic lab=vss}
T {shorts the idle branch, so it holds no charge; small, only its leakage matters} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l21 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 880 320 0 0 {name=l22 sig_type=std_logic lab=d0}
C {lab_pin.sym} 920 350 0 1 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS half, for outputs above mid-rail} 970 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C1 model=cap_cmim w=14.85u l=14.85u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l25 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 0 510 0 1 {name=l26 sig_type=std_logic lab=out}
T {1 unit(s) of 0.333 pF, bottom plate on the output} 50 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l27 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 0 670 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire load, switched plate} 50 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 30 0 1 {name=l31 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1820 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {inverter for the complement of d1} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l33 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 2680 0 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2720 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {inverter, NMOS half} 2770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1780 160 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 190 0 1 {name=l39 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1820 160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {series switch at the virtual ground, L=0.5u for the lower threshold; 4u for 2 unit(s), so every branch has the same Ron C} 1870 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 160 0 0 {name=M10 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2680 160 0 0 {name=l42 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 2720 190 0 1 {name=l43 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2720 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {PMOS half, twice the NMOS width} 2770 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l45 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1780 320 0 0 {name=l46 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1820 350 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 320 0 1 {name=l48 sig_type=std_logic lab=vss}
T {shorts the idle branch, so it holds no charge; small, only its leakage matters} 1870 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 320 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l49 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2680 320 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2720 350 0 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 2720 320 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {PMOS half, for outputs above mid-rail} 2770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 480 0 0 {name=C3 model=cap_cmim w=14.85u l=14.85u m=2 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l53 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1800 510 0 1 {name=l54 sig_type=std_logic lab=out}
T {2 units of 0.333 pF as m=2, bottom plate on the output} 1850 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 640 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 610 0 1 {name=l57 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1800 670 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire load, switched plate} 1850 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l60 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3620 30 0 1 {name=l61 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 3620 0 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {inverter for the complement of d2} 3670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l63 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 4480 0 0 0 {name=l64 sig_type=std_logic lab=d2}
C {lab_pin.sym} 4520 30 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 0 0 1 {name=l66 sig_type=std_logic lab=vss}
T {inverter, NMOS half} 4570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=M15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l67 sig_type=std_logic lab=vg}
C {lab_pin.sym} 3580 160 0 0 {name=l68 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3620 190 0 1 {name=l69 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3620 160 0 1 {name=l70 sig_type=std_logic lab=vss}
T {series switch at the virtual ground, L=0.5u for the lower threshold; 8u for 4 unit(s), so every branch has the same Ron C} 3670 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 160 0 0 {name=M16 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 1 {name=l71 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4480 160 0 0 {name=l72 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 4520 190 0 1 {name=l73 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 4520 160 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {PMOS half, twice the NMOS width} 4570 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 320 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=l75 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3580 320 0 0 {name=l76 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 3620 350 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 3620 320 0 1 {name=l78 sig_type=std_logic lab=vss}
T {shorts the idle branch, so it holds no charge; small, only its leakage matters} 3670 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 320 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 290 0 1 {name=l79 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 4480 320 0 0 {name=l80 sig_type=std_logic lab=d2}
C {lab_pin.sym} 4520 350 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 4520 320 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {PMOS half, for outputs above mid-rail} 4570 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 480 0 0 {name=C6 model=cap_cmim w=14.85u l=14.85u m=4 spiceprefix=X}
C {lab_pin.sym} 3600 450 0 1 {name=l83 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3600 510 0 1 {name=l84 sig_type=std_logic lab=out}
T {4 unit(s) of 0.333 pF, bottom plate on the output} 3650 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 640 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 610 0 1 {name=l91 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3600 670 0 1 {name=l92 sig_type=std_logic lab=vss}
T {wire load, switched plate} 3650 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l94 sig_type=std_logic lab=d3}
C {lab_pin.sym} 5420 30 0 1 {name=l95 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 5420 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {inverter for the complement of d3} 5470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l97 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 6280 0 0 0 {name=l98 sig_type=std_logic lab=d3}
C {lab_pin.sym} 6320 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {inverter, NMOS half} 6370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 160 0 0 {name=M21 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 130 0 1 {name=l101 sig_type=std_logic lab=vg}
C {lab_pin.sym} 5380 160 0 0 {name=l102 sig_type=std_logic lab=d3}
C {lab_pin.sym} 5420 190 0 1 {name=l103 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 5420 160 0 1 {name=l104 sig_type=std_logic lab=vss}
T {series switch at the virtual ground, L=0.5u for the lower threshold; 16u for 8 unit(s), so every branch has the same Ron C} 5470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 160 0 0 {name=M22 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 130 0 1 {name=l105 sig_type=std_logic lab=vg}
C {lab_pin.sym} 6280 160 0 0 {name=l106 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 6320 190 0 1 {name=l107 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 6320 160 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {PMOS half, twice the NMOS width} 6370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 320 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 290 0 1 {name=l109 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 5380 320 0 0 {name=l110 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 5420 350 0 1 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 5420 320 0 1 {name=l112 sig_type=std_logic lab=vss}
T {shorts the idle branch, so it holds no charge; small, only its leakage matters} 5470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 320 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 290 0 1 {name=l113 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 6280 320 0 0 {name=l114 sig_type=std_logic lab=d3}
C {lab_pin.sym} 6320 350 0 1 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 6320 320 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {PMOS half, for outputs above mid-rail} 6370 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 480 0 0 {name=C11 model=cap_cmim w=14.85u l=14.85u m=8 spiceprefix=X}
C {lab_pin.sym} 5400 450 0 1 {name=l117 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 5400 510 0 1 {name=l118 sig_type=std_logic lab=out}
T {8 unit(s) of 0.333 pF, bottom plate on the output} 5450 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5400 640 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5400 610 0 1 {name=l133 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 5400 670 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire load, switched plate} 5450 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C20 model=cap_cmim w=14.85u l=14.85u m=22 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l135 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 830 0 1 {name=l136 sig_type=std_logic lab=out}
T {fixed part, 22 units: C(7) = 29 units = 9.7 pF, so RC is nominal at code 7} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=C42 model=cparasitic C=90f spiceprefix=X}
C {lab_pin.sym} 0 1090 0 1 {name=l179 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1150 0 1 {name=l180 sig_type=std_logic lab=vss}
T {bottom plates of 37 units to substrate, about 2.4 fF each} 50 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1120 0 0 {name=C43 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1090 0 1 {name=l181 sig_type=std_logic lab=vg}
C {lab_pin.sym} 900 1150 0 1 {name=l182 sig_type=std_logic lab=vss}
T {wire load, virtual ground} 950 1110 0 0 0.2 0.2 {}
