v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta multiplier, cascoded 5 uA outputs, vdd/2} -400 -320 0 0 0.4 0.4 {}
C {opin.sym} -400 -240 0 0 {name=p1 lab=ib_ota1}
C {opin.sym} -400 -220 0 0 {name=p2 lab=ib_ota2}
C {opin.sym} -400 -200 0 0 {name=p3 lab=ib_ref}
C {opin.sym} -400 -180 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=vss}
T {Beta multiplier core, 1 uA per branch} -400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l1 sig_type=std_logic lab=xp2}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror top, moderate inversion at 1 uA} -240 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=pc}
C {lab_pin.sym} 240 -30 0 1 {name=l7 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, wide so the top keeps 0.1 V} 280 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 0 0 0 {name=R1 w=0.5e-6 l=150e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=pc}
T {78 kOhm: cascode gate 78 mV below pg} 800 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {matched to M1} 1320 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 170 0 0 {name=M4 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 200 0 1 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} -320 170 0 0 {name=l16 sig_type=std_logic lab=pc}
C {lab_pin.sym} -280 140 0 1 {name=l17 sig_type=std_logic lab=xp1}
C {lab_pin.sym} -280 170 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {matched to M2} -240 210 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 220 170 0 0 {name=R2 w=0.5e-6 l=150e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 140 0 1 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 200 0 1 {name=l20 sig_type=std_logic lab=nd}
T {lifts the NMOS cascode gate} 280 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 170 0 0 {name=M5 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 140 0 1 {name=l21 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 170 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 200 0 1 {name=l23 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 760 170 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NMOS cascode of the diode side} 800 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 170 0 0 {name=M6 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 140 0 1 {name=l25 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 1240 170 0 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 170 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit NMOS, weak inversion} 1320 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 340 0 0 {name=M7 w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 310 0 1 {name=l29 sig_type=std_logic lab=pc}
C {lab_pin.sym} -320 340 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} -280 370 0 1 {name=l31 sig_type=std_logic lab=xn2}
C {lab_pin.sym} -280 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cascode holds M8 drain against vdd} -240 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 340 0 0 {name=M8 w=8u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 310 0 1 {name=l33 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 200 340 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 370 0 1 {name=l35 sig_type=std_logic lab=nr}
C {lab_pin.sym} 240 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {K = 8 units: nVT ln 8 across R3} 280 380 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 340 0 0 {name=R3 w=1e-6 l=370e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 310 0 1 {name=l37 sig_type=std_logic lab=nr}
C {lab_pin.sym} 740 370 0 1 {name=l38 sig_type=std_logic lab=vss}
T {96 kOhm sets 1 uA at typical} 800 380 0 0 0.18 0.18 {}
T {Outputs, 5 uA each into the user's NMOS diode} -400 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 650 0 0 {name=M9 w=20u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 680 0 1 {name=l39 sig_type=std_logic lab=xo1}
C {lab_pin.sym} -320 650 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 620 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 650 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {five units of M1} -240 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 650 0 0 {name=M10 w=40u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 680 0 1 {name=l43 sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 200 650 0 0 {name=l44 sig_type=std_logic lab=pc}
C {lab_pin.sym} 240 620 0 1 {name=l45 sig_type=std_logic lab=xo1}
C {lab_pin.sym} 240 650 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {cascode, port up to vdd - 0.25 V} 280 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 650 0 0 {name=M11 w=20u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 680 0 1 {name=l47 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 720 650 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 620 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 650 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {five units of M1} 800 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 650 0 0 {name=M12 w=40u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 680 0 1 {name=l51 sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 1240 650 0 0 {name=l52 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1280 620 0 1 {name=l53 sig_type=std_logic lab=xo2}
C {lab_pin.sym} 1280 650 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {cascode} 1320 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 820 0 0 {name=M13 w=20u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 850 0 1 {name=l55 sig_type=std_logic lab=xo3}
C {lab_pin.sym} -320 820 0 0 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 790 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 820 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {five units of M1} -240 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 820 0 0 {name=M14 w=40u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 850 0 1 {name=l59 sig_type=std_logic lab=ib_ref}
C {lab_pin.sym} 200 820 0 0 {name=l60 sig_type=std_logic lab=pc}
C {lab_pin.sym} 240 790 0 1 {name=l61 sig_type=std_logic lab=xo3}
C {lab_pin.sym} 240 820 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {cascode, the reference stacks two diodes} 280 860 0 0 0.18 0.18 {}
T {Common-mode reference, vdd/2} -400 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 1130 0 0 {name=R4 w=0.5e-6 l=350e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1100 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 1160 0 1 {name=l64 sig_type=std_logic lab=vcm}
T {180 kOhm, 3.3 uA at 1.2 V} -240 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 220 1130 0 0 {name=R5 w=0.5e-6 l=350e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1100 0 1 {name=l65 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 1160 0 1 {name=l66 sig_type=std_logic lab=vss}
T {matched to R4} 280 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 740 1130 0 0 {name=C1 w=45e-6 l=45e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 740 1100 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1160 0 1 {name=l68 sig_type=std_logic lab=vcm}
T {half the decoupling to vdd keeps vdd/2 at AC} 800 1170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1130 0 0 {name=C2 w=45e-6 l=45e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 1100 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 1160 0 1 {name=l70 sig_type=std_logic lab=vss}
T {3 pF each, 6 pF total} 1320 1170 0 0 0.18 0.18 {}
T {Start-up, no current once the core runs} -400 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1440 0 0 {name=M15 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1470 0 1 {name=l71 sig_type=std_logic lab=sense}
C {lab_pin.sym} -320 1440 0 0 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 1410 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 1440 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {charges C3 once the core conducts} -240 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 220 1440 0 0 {name=C3 w=7e-6 l=7e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 220 1410 0 1 {name=l75 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 1470 0 1 {name=l76 sig_type=std_logic lab=vss}
T {holds sense low through the supply ramp} 280 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1440 0 0 {name=M16 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1470 0 1 {name=l77 sig_type=std_logic lab=kick}
C {lab_pin.sym} 720 1440 0 0 {name=l78 sig_type=std_logic lab=sense}
C {lab_pin.sym} 760 1410 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1440 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {pulls kick up while sense is low} 800 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1440 0 0 {name=M17 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l81 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1240 1440 0 0 {name=l82 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 1470 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1440 0 1 {name=l84 sig_type=std_logic lab=vss}
T {core current clears kick} 1320 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1610 0 0 {name=M18 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1580 0 1 {name=l85 sig_type=std_logic lab=pc}
C {lab_pin.sym} -320 1610 0 0 {name=l86 sig_type=std_logic lab=kick}
C {lab_pin.sym} -280 1640 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1610 0 1 {name=l88 sig_type=std_logic lab=vss}
T {long: limits the kick current} -240 1650 0 0 0.18 0.18 {}
T {Wire load estimates} -400 1830 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 1920 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 1890 0 1 {name=l89 sig_type=std_logic lab=pg}
C {lab_pin.sym} -300 1950 0 1 {name=l90 sig_type=std_logic lab=vss}
T {gate line of 11 devices} -240 1960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 220 1920 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l91 sig_type=std_logic lab=pc}
C {lab_pin.sym} 220 1950 0 1 {name=l92 sig_type=std_logic lab=vss}
T {cascode gate line} 280 1960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 740 1920 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l93 sig_type=std_logic lab=ng}
C {lab_pin.sym} 740 1950 0 1 {name=l94 sig_type=std_logic lab=vss}
T {NMOS gate line} 800 1960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1920 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 1 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 1950 0 1 {name=l96 sig_type=std_logic lab=vss}
T {NMOS cascode gate line} 1320 1960 0 0 0.18 0.18 {}
T {Loop-gain probes, 0 V: a wire in use, the series injection point of the loop-gain bench} -400 2190 0 0 0.3 0.3 {}
C {vsource.sym} -300 2280 0 0 {name=Vpg value=0 savecurrent=false}
C {lab_pin.sym} -300 2250 0 1 {name=l97 sig_type=std_logic lab=pd}
C {lab_pin.sym} -300 2310 0 1 {name=l98 sig_type=std_logic lab=pg}
T {PMOS diode and core loops} -240 2320 0 0 0.18 0.18 {}
C {vsource.sym} 220 2280 0 0 {name=Vng value=0 savecurrent=false}
C {lab_pin.sym} 220 2250 0 1 {name=l99 sig_type=std_logic lab=nd}
C {lab_pin.sym} 220 2310 0 1 {name=l100 sig_type=std_logic lab=ng}
T {NMOS diode and core loops} 280 2320 0 0 0.18 0.18 {}
