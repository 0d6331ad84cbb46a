v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference: current-mode bandgap, Idac = 4 uA} -400 -320 0 0 0.4 0.4 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=ib_ref}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=iref_src}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=iref_snk}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vss}
T {Bias from ib_ref} -400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 w=10u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} -280 30 0 1 {name=l3 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} -280 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {stacked diode: ib_ref biases NMOS cascodes} -240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M2 w=5u l=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 240 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {diode, 1 uA per finger} 280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=M3 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 760 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 uA tail: loop gain at 20 kHz} 800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=pcc}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode keeps the chain current off vdd} 1320 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 170 0 0 {name=M5 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 140 0 1 {name=l17 sig_type=std_logic lab=ys}
C {lab_pin.sym} -320 170 0 0 {name=l18 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} -280 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 170 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 uA into the cascode bias chain} -240 210 0 0 0.18 0.18 {}
T {PMOS cascode bias, vdd-referenced} -400 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 480 0 0 {name=M6 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 510 0 1 {name=l21 sig_type=std_logic lab=rx}
C {lab_pin.sym} -320 480 0 0 {name=l22 sig_type=std_logic lab=prt}
C {lab_pin.sym} -280 450 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 480 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {one finger of M17 at a quarter of its current} -240 520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=M7 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 510 0 1 {name=l25 sig_type=std_logic lab=prt}
C {lab_pin.sym} 200 480 0 0 {name=l26 sig_type=std_logic lab=pcc}
C {lab_pin.sym} 240 450 0 1 {name=l27 sig_type=std_logic lab=rx}
C {lab_pin.sym} 240 480 0 1 {name=l28 sig_type=std_logic lab=rx}
T {a quarter of M18} 280 520 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 480 0 0 {name=R1 w=1e-6 l=800e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 450 0 1 {name=l29 sig_type=std_logic lab=prt}
C {lab_pin.sym} 740 510 0 1 {name=l30 sig_type=std_logic lab=pcc}
T {0.2 V: core mirrors keep 0.12 V at slow_cold} 800 520 0 0 0.18 0.18 {}
T {Error amplifier on the 0.7 taps} -400 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 790 0 0 {name=M8 w=48u l=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 760 0 1 {name=l31 sig_type=std_logic lab=ya}
C {lab_pin.sym} -320 790 0 0 {name=l32 sig_type=std_logic lab=ta}
C {lab_pin.sym} -280 820 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 790 0 1 {name=l34 sig_type=std_logic lab=vss}
T {input, weak inversion} -240 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 790 0 0 {name=M9 w=48u l=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 760 0 1 {name=l35 sig_type=std_logic lab=yb}
C {lab_pin.sym} 200 790 0 0 {name=l36 sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 820 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 790 0 1 {name=l38 sig_type=std_logic lab=vss}
T {input, matched to M8} 280 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 790 0 0 {name=M10 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 760 0 1 {name=l39 sig_type=std_logic lab=ea}
C {lab_pin.sym} 720 790 0 0 {name=l40 sig_type=std_logic lab=va}
C {lab_pin.sym} 760 820 0 1 {name=l41 sig_type=std_logic lab=ya}
C {lab_pin.sym} 760 790 0 1 {name=l42 sig_type=std_logic lab=vss}
T {cascode at va: input drains fixed, no DIBL error} 800 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 790 0 0 {name=M11 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 760 0 1 {name=l43 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1240 790 0 0 {name=l44 sig_type=std_logic lab=va}
C {lab_pin.sym} 1280 820 0 1 {name=l45 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1280 790 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matched to M10} 1320 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 960 0 0 {name=M12 w=16u l=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 990 0 1 {name=l47 sig_type=std_logic lab=dl}
C {lab_pin.sym} -320 960 0 0 {name=l48 sig_type=std_logic lab=dl}
C {lab_pin.sym} -280 930 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 960 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {load at the density of M17, so dl = pg} -240 1000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=M13 w=16u l=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 990 0 1 {name=l51 sig_type=std_logic lab=ea}
C {lab_pin.sym} 200 960 0 0 {name=l52 sig_type=std_logic lab=dl}
C {lab_pin.sym} 240 930 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 960 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {output tracks vdd like the core gates} 280 1000 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 740 960 0 0 {name=C1 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 740 930 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 990 0 1 {name=l56 sig_type=std_logic lab=ea}
T {compensation to vdd, not to ground; 2.4 pF for 56 degrees of loop margin at slow_cold} 800 1000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=M14 w=0.5u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l57 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1240 960 0 0 {name=l58 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1280 990 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 960 0 1 {name=l60 sig_type=std_logic lab=vss}
T {start-up: pulls the mirror gates to vss while va is low, not through the 2 uA tail, since they now carry about 20 pF} 1320 1000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1130 0 0 {name=M15 w=2u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1160 0 1 {name=l61 sig_type=std_logic lab=kick}
C {lab_pin.sym} -320 1130 0 0 {name=l62 sig_type=std_logic lab=prt}
C {lab_pin.sym} -280 1100 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1130 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.1 uA} -240 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1130 0 0 {name=M16 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1100 0 1 {name=l65 sig_type=std_logic lab=kick}
C {lab_pin.sym} 200 1130 0 0 {name=l66 sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1160 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1130 0 1 {name=l68 sig_type=std_logic lab=vss}
T {clears kick once ta passes a threshold} 280 1170 0 0 0.18 0.18 {}
T {Current-mode bandgap core, 4 uA per branch} -400 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1440 0 0 {name=M17 w=64u l=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1470 0 1 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} -320 1440 0 0 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 1410 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1440 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {core source, 1 uA per finger} -240 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1440 0 0 {name=M18 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1470 0 1 {name=l73 sig_type=std_logic lab=va}
C {lab_pin.sym} 200 1440 0 0 {name=l74 sig_type=std_logic lab=pcc}
C {lab_pin.sym} 240 1410 0 1 {name=l75 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 1440 0 1 {name=l76 sig_type=std_logic lab=x1}
T {cascode, own well: no body effect; wide, so its low Vsg leaves M17 in saturation at slow_cold} 280 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1440 0 0 {name=M19 w=64u l=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1470 0 1 {name=l77 sig_type=std_logic lab=x2}
C {lab_pin.sym} 720 1440 0 0 {name=l78 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 1410 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1440 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {matched to M17} 800 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1440 0 0 {name=M20 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l81 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1240 1440 0 0 {name=l82 sig_type=std_logic lab=pcc}
C {lab_pin.sym} 1280 1410 0 1 {name=l83 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 1440 0 1 {name=l84 sig_type=std_logic lab=x2}
T {matched to M18} 1320 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 1610 0 0 {name=R2 w=2e-6 l=707.0e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1580 0 1 {name=l85 sig_type=std_logic lab=va}
C {lab_pin.sym} -300 1640 0 1 {name=l86 sig_type=std_logic lab=ta}
T {R1 leg at w = 2 um like the input resistors} -240 1650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 220 1610 0 0 {name=R3 w=2e-6 l=730.6e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1580 0 1 {name=l87 sig_type=std_logic lab=ta}
C {lab_pin.sym} 220 1640 0 1 {name=l88 sig_type=std_logic lab=tap}
T {3% longer than the VB leg: no stuck state} 280 1650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 1610 0 0 {name=R4 w=2e-6 l=919.1e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 1580 0 1 {name=l89 sig_type=std_logic lab=tap}
C {lab_pin.sym} 740 1640 0 1 {name=l90 sig_type=std_logic lab=vss}
T {tap sets the output cascodes to va} 800 1650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 1610 0 0 {name=R5 w=2e-6 l=686.4e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1580 0 1 {name=l91 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 1640 0 1 {name=l92 sig_type=std_logic lab=tb}
T {R1 leg of the VB side} 1320 1650 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 1780 0 0 {name=R6 w=2e-6 l=1601.6e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1750 0 1 {name=l93 sig_type=std_logic lab=tb}
C {lab_pin.sym} -300 1810 0 1 {name=l94 sig_type=std_logic lab=vss}
T {amplifier input at 0.7 vb} -240 1820 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 220 1780 0 0 {name=R7 w=2e-6 l=240e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1750 0 1 {name=l95 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 1810 0 1 {name=l96 sig_type=std_logic lab=eb}
T {R2: sets the PTAT share, zero TC near 27 C} 280 1820 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 740 1780 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 760 1750 0 1 {name=l97 sig_type=std_logic lab=va}
C {lab_pin.sym} 720 1780 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1810 0 1 {name=l99 sig_type=std_logic lab=vss}
T {large emitter keeps VEB low at -40 C} 800 1820 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1260 1780 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 1280 1750 0 1 {name=l100 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1240 1780 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1810 0 1 {name=l102 sig_type=std_logic lab=vss}
T {one of eight units, N = 8} 1320 1820 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} -300 1950 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} -280 1920 0 1 {name=l103 sig_type=std_logic lab=eb}
C {lab_pin.sym} -320 1950 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1980 0 1 {name=l105 sig_type=std_logic lab=vss}
T {unit} -240 1990 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 220 1950 0 0 {name=Q4 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 240 1920 0 1 {name=l106 sig_type=std_logic lab=eb}
C {lab_pin.sym} 200 1950 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1980 0 1 {name=l108 sig_type=std_logic lab=vss}
T {unit} 280 1990 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 740 1950 0 0 {name=Q5 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 760 1920 0 1 {name=l109 sig_type=std_logic lab=eb}
C {lab_pin.sym} 720 1950 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1980 0 1 {name=l111 sig_type=std_logic lab=vss}
T {unit} 800 1990 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1260 1950 0 0 {name=Q6 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 1280 1920 0 1 {name=l112 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1240 1950 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1980 0 1 {name=l114 sig_type=std_logic lab=vss}
T {unit} 1320 1990 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} -300 2120 0 0 {name=Q7 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} -280 2090 0 1 {name=l115 sig_type=std_logic lab=eb}
C {lab_pin.sym} -320 2120 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2150 0 1 {name=l117 sig_type=std_logic lab=vss}
T {unit} -240 2160 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 220 2120 0 0 {name=Q8 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 240 2090 0 1 {name=l118 sig_type=std_logic lab=eb}
C {lab_pin.sym} 200 2120 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2150 0 1 {name=l120 sig_type=std_logic lab=vss}
T {unit} 280 2160 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 740 2120 0 0 {name=Q9 model=pnpMPA spiceprefix=X w=2e-6 l=40e-6 m=1}
C {lab_pin.sym} 760 2090 0 1 {name=l121 sig_type=std_logic lab=eb}
C {lab_pin.sym} 720 2120 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2150 0 1 {name=l123 sig_type=std_logic lab=vss}
T {unit} 800 2160 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2120 0 0 {name=C2 w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 2090 0 1 {name=l124 sig_type=std_logic lab=va}
C {lab_pin.sym} 1260 2150 0 1 {name=l125 sig_type=std_logic lab=vss}
T {puts the positive-feedback node below the negative one} 1320 2160 0 0 0.18 0.18 {}
T {Outputs, Idac = 4 uA} -400 2340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2430 0 0 {name=M21 w=64u l=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2460 0 1 {name=l126 sig_type=std_logic lab=x3}
C {lab_pin.sym} -320 2430 0 0 {name=l127 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 2400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 2430 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {matched to M17} -240 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2430 0 0 {name=M22 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2460 0 1 {name=l130 sig_type=std_logic lab=y3}
C {lab_pin.sym} 200 2430 0 0 {name=l131 sig_type=std_logic lab=pcc}
C {lab_pin.sym} 240 2400 0 1 {name=l132 sig_type=std_logic lab=x3}
C {lab_pin.sym} 240 2430 0 1 {name=l133 sig_type=std_logic lab=x3}
T {matched to M18} 280 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2430 0 0 {name=M23 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2460 0 1 {name=l134 sig_type=std_logic lab=iref_snk}
C {lab_pin.sym} 720 2430 0 0 {name=l135 sig_type=std_logic lab=tap}
C {lab_pin.sym} 760 2400 0 1 {name=l136 sig_type=std_logic lab=y3}
C {lab_pin.sym} 760 2430 0 1 {name=l137 sig_type=std_logic lab=y3}
T {holds y3 at va so M22 sees what M18 sees} 800 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2430 0 0 {name=M24 w=64u l=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2460 0 1 {name=l138 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1240 2430 0 0 {name=l139 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 2400 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2430 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {matched to M17} 1320 2470 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2600 0 0 {name=M25 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2630 0 1 {name=l142 sig_type=std_logic lab=y4}
C {lab_pin.sym} -320 2600 0 0 {name=l143 sig_type=std_logic lab=pcc}
C {lab_pin.sym} -280 2570 0 1 {name=l144 sig_type=std_logic lab=x4}
C {lab_pin.sym} -280 2600 0 1 {name=l145 sig_type=std_logic lab=x4}
T {matched to M18} -240 2640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2600 0 0 {name=M26 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2630 0 1 {name=l146 sig_type=std_logic lab=na}
C {lab_pin.sym} 200 2600 0 0 {name=l147 sig_type=std_logic lab=tap}
C {lab_pin.sym} 240 2570 0 1 {name=l148 sig_type=std_logic lab=y4}
C {lab_pin.sym} 240 2600 0 1 {name=l149 sig_type=std_logic lab=y4}
T {as M23} 280 2640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2600 0 0 {name=M27 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2570 0 1 {name=l150 sig_type=std_logic lab=na}
C {lab_pin.sym} 720 2600 0 0 {name=l151 sig_type=std_logic lab=gdg}
C {lab_pin.sym} 760 2630 0 1 {name=l152 sig_type=std_logic lab=xn}
C {lab_pin.sym} 760 2600 0 1 {name=l153 sig_type=std_logic lab=vss}
T {regulated cascode of the diode side} 800 2640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=M28 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l154 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 2600 0 0 {name=l155 sig_type=std_logic lab=nag}
C {lab_pin.sym} 1280 2630 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2600 0 1 {name=l157 sig_type=std_logic lab=vss}
T {mirror input, na stays below y4} 1320 2640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2770 0 0 {name=M29 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2740 0 1 {name=l158 sig_type=std_logic lab=gd}
C {lab_pin.sym} -320 2770 0 0 {name=l159 sig_type=std_logic lab=xn}
C {lab_pin.sym} -280 2800 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2770 0 1 {name=l161 sig_type=std_logic lab=vss}
T {sets xn to one Vgs at 0.25 uA} -240 2810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2770 0 0 {name=M30 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2800 0 1 {name=l162 sig_type=std_logic lab=gd}
C {lab_pin.sym} 200 2770 0 0 {name=l163 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 2740 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2770 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {0.25 uA load from the core} 280 2810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2770 0 0 {name=M31 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2740 0 1 {name=l166 sig_type=std_logic lab=iref_src}
C {lab_pin.sym} 720 2770 0 0 {name=l167 sig_type=std_logic lab=gsg}
C {lab_pin.sym} 760 2800 0 1 {name=l168 sig_type=std_logic lab=xs}
C {lab_pin.sym} 760 2770 0 1 {name=l169 sig_type=std_logic lab=vss}
T {regulated cascode, small: the port swings with vdd} 800 2810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2770 0 0 {name=M32 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2740 0 1 {name=l170 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1240 2770 0 0 {name=l171 sig_type=std_logic lab=nag}
C {lab_pin.sym} 1280 2800 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2770 0 1 {name=l173 sig_type=std_logic lab=vss}
T {matched to M28} 1320 2810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2940 0 0 {name=M33 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2910 0 1 {name=l174 sig_type=std_logic lab=gs}
C {lab_pin.sym} -320 2940 0 0 {name=l175 sig_type=std_logic lab=xs}
C {lab_pin.sym} -280 2970 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 2940 0 1 {name=l177 sig_type=std_logic lab=vss}
T {matched to M29, so xs = xn} -240 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2940 0 0 {name=M34 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2970 0 1 {name=l178 sig_type=std_logic lab=gs}
C {lab_pin.sym} 200 2940 0 0 {name=l179 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 2910 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2940 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {matched to M30} 280 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 740 2940 0 0 {name=C9 w=5e-6 l=5e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 740 2910 0 1 {name=l202 sig_type=std_logic lab=gd}
C {lab_pin.sym} 740 2970 0 1 {name=l203 sig_type=std_logic lab=vss}
T {40 fF: regulation loop crosses at 11 to 14 MHz with 78 degrees or more} 800 2980 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2940 0 0 {name=C10 w=5e-6 l=5e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 2910 0 1 {name=l204 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1260 2970 0 1 {name=l205 sig_type=std_logic lab=vss}
T {as C9} 1320 2980 0 0 0.18 0.18 {}
T {Wire load estimates} -400 3160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 3250 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 3220 0 1 {name=l182 sig_type=std_logic lab=pg}
C {lab_pin.sym} -300 3280 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {gate line routed between vdd shields: its load goes to vdd} -240 3290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 220 3250 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 3220 0 1 {name=l184 sig_type=std_logic lab=pcc}
C {lab_pin.sym} 220 3280 0 1 {name=l185 sig_type=std_logic lab=vss}
T {cascode gate line} 280 3290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 740 3250 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 740 3220 0 1 {name=l186 sig_type=std_logic lab=va}
C {lab_pin.sym} 740 3280 0 1 {name=l187 sig_type=std_logic lab=vss}
T {amplifier input side} 800 3290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3250 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 3220 0 1 {name=l188 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 3280 0 1 {name=l189 sig_type=std_logic lab=vss}
T {amplifier input side} 1320 3290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} -300 3420 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 3390 0 1 {name=l190 sig_type=std_logic lab=nag}
C {lab_pin.sym} -300 3450 0 1 {name=l191 sig_type=std_logic lab=vss}
T {mirror gate} -240 3460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 220 3420 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 3390 0 1 {name=l192 sig_type=std_logic lab=iref_src}
C {lab_pin.sym} 220 3450 0 1 {name=l193 sig_type=std_logic lab=vss}
T {port} 280 3460 0 0 0.18 0.18 {}
T {Loop-gain probes, 0 V: a wire in use, the series injection point of the loop-gain bench} -400 3690 0 0 0.3 0.3 {}
C {vsource.sym} -300 3780 0 0 {name=Vpg value=0 savecurrent=false}
C {lab_pin.sym} -300 3750 0 1 {name=l194 sig_type=std_logic lab=ea}
C {lab_pin.sym} -300 3810 0 1 {name=l195 sig_type=std_logic lab=pg}
T {error amplifier loop} -240 3820 0 0 0.18 0.18 {}
C {vsource.sym} 220 3780 0 0 {name=Vna value=0 savecurrent=false}
C {lab_pin.sym} 220 3750 0 1 {name=l196 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 3810 0 1 {name=l197 sig_type=std_logic lab=nag}
T {NMOS diode loop} 280 3820 0 0 0.18 0.18 {}
C {vsource.sym} 740 3780 0 0 {name=Vgd value=0 savecurrent=false}
C {lab_pin.sym} 740 3750 0 1 {name=l198 sig_type=std_logic lab=gd}
C {lab_pin.sym} 740 3810 0 1 {name=l199 sig_type=std_logic lab=gdg}
T {regulation loop of M27} 800 3820 0 0 0.18 0.18 {}
C {vsource.sym} 1260 3780 0 0 {name=Vgs value=0 savecurrent=false}
C {lab_pin.sym} 1260 3750 0 1 {name=l200 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1260 3810 0 1 {name=l201 sig_type=std_logic lab=gsg}
T {regulation loop of M31} 1320 3820 0 0 0.18 0.18 {}
