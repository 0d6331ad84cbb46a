v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator, switched-capacitor network and common-mode feedback} 0 -120 0 0 0.35 0.35 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=v1p}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=v1n}
C {iopin.sym} -300 0 0 0 {name=p3 lab=sgp}
C {iopin.sym} -300 20 0 0 {name=p4 lab=sgn}
C {ipin.sym} -300 40 0 0 {name=p5 lab=v2p}
C {ipin.sym} -300 60 0 0 {name=p6 lab=v2n}
C {opin.sym} -300 80 0 0 {name=p7 lab=cmfb}
C {ipin.sym} -300 100 0 0 {name=p8 lab=cmref}
C {ipin.sym} -300 120 0 0 {name=p9 lab=vcm}
C {ipin.sym} -300 140 0 0 {name=p10 lab=phi1}
C {ipin.sym} -300 160 0 0 {name=p11 lab=phi1b}
C {ipin.sym} -300 180 0 0 {name=p12 lab=phi1e}
C {ipin.sym} -300 200 0 0 {name=p13 lab=phi1eb}
C {ipin.sym} -300 220 0 0 {name=p14 lab=phi2}
C {ipin.sym} -300 240 0 0 {name=p15 lab=phi2b}
C {iopin.sym} -300 260 0 0 {name=p16 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=ap}
T {Cs 0.3 pF, top plate on the virtual-ground side} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 500 130 0 0 {name=l4 sig_type=std_logic lab=an}
T {Cs, negative side} 540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C3 model=cap_cmim w=34.1u l=34.1u m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l5 sig_type=std_logic lab=sgp}
C {lab_pin.sym} 900 130 0 0 {name=l6 sig_type=std_logic lab=v2n}
T {Ci 1.744 pF: k2 = Cs/Ci = 0.172 from the loop design} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=C4 model=cap_cmim w=34.1u l=34.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l7 sig_type=std_logic lab=sgn}
C {lab_pin.sym} 1300 130 0 0 {name=l8 sig_type=std_logic lab=v2p}
T {Ci, negative side} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1680 100 0 0 {name=l10 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1720 130 0 1 {name=l11 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1720 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tracks 0.3 pF in 190 ns} 1760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2080 100 0 0 {name=l14 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2120 70 0 1 {name=l15 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 2120 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l17 sig_type=std_logic lab=an}
C {lab_pin.sym} 80 260 0 0 {name=l18 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 120 290 0 1 {name=l19 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 120 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tracks 0.3 pF in 190 ns} 160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 480 260 0 0 {name=l22 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 520 230 0 1 {name=l23 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 520 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 880 260 0 0 {name=l26 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 920 290 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {bottom-plate switch, opens first} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l29 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 260 0 0 {name=l30 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 1320 230 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1680 260 0 0 {name=l34 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1720 290 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {bottom-plate switch, opens first} 1760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2080 260 0 0 {name=l38 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} 2120 230 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l41 sig_type=std_logic lab=ap}
C {lab_pin.sym} 80 420 0 0 {name=l42 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 450 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 420 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sampled plate to vcm} 160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 420 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l45 sig_type=std_logic lab=ap}
C {lab_pin.sym} 480 420 0 0 {name=l46 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 520 390 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l49 sig_type=std_logic lab=an}
C {lab_pin.sym} 880 420 0 0 {name=l50 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 920 450 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 420 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sampled plate to vcm} 960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 420 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l53 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 420 0 0 {name=l54 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 390 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l57 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1680 420 0 0 {name=l58 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1720 450 0 1 {name=l59 sig_type=std_logic lab=sgp}
C {lab_pin.sym} 1720 420 0 1 {name=l60 sig_type=std_logic lab=vss}
T {charge into the virtual ground} 1760 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2080 420 0 0 {name=l62 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2120 390 0 1 {name=l63 sig_type=std_logic lab=sgp}
C {lab_pin.sym} 2120 420 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 2160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l65 sig_type=std_logic lab=bn}
C {lab_pin.sym} 80 580 0 0 {name=l66 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 610 0 1 {name=l67 sig_type=std_logic lab=sgn}
C {lab_pin.sym} 120 580 0 1 {name=l68 sig_type=std_logic lab=vss}
T {charge into the virtual ground} 160 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l69 sig_type=std_logic lab=bn}
C {lab_pin.sym} 480 580 0 0 {name=l70 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 520 550 0 1 {name=l71 sig_type=std_logic lab=sgn}
C {lab_pin.sym} 520 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1220 0 0 {name=C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1190 0 0 {name=l165 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 900 1250 0 0 {name=l166 sig_type=std_logic lab=cmfb}
T {sense capacitor, 37 fF} 940 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1220 0 0 {name=C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1190 0 0 {name=l167 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1300 1250 0 0 {name=l168 sig_type=std_logic lab=cmfb}
T {sense capacitor, 37 fF} 1340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1220 0 0 {name=C7 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1190 0 0 {name=l169 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1700 1250 0 0 {name=l170 sig_type=std_logic lab=rb1}
T {refresh capacitor, 24 fF} 1740 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1220 0 0 {name=C8 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1190 0 0 {name=l171 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 2100 1250 0 0 {name=l172 sig_type=std_logic lab=rb2}
T {refresh capacitor, 24 fF} 2140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1380 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1350 0 1 {name=l173 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 80 1380 0 0 {name=l174 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 120 1410 0 1 {name=l175 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 1380 0 1 {name=l176 sig_type=std_logic lab=vss}
T {refresh to vcm in phase 1} 160 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1380 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1410 0 1 {name=l177 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 480 1380 0 0 {name=l178 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 520 1350 0 1 {name=l179 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 1380 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1380 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1350 0 1 {name=l181 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 880 1380 0 0 {name=l182 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 1410 0 1 {name=l183 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 920 1380 0 1 {name=l184 sig_type=std_logic lab=vss}
T {refresh to the replica level, low: NMOS alone} 960 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1380 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=l185 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 1280 1380 0 0 {name=l186 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1320 1410 0 1 {name=l187 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 1380 0 1 {name=l188 sig_type=std_logic lab=vss}
T {refresh to vcm in phase 1} 1360 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1380 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1410 0 1 {name=l189 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 1680 1380 0 0 {name=l190 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1720 1350 0 1 {name=l191 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1380 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1760 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1380 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 1 {name=l193 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2080 1380 0 0 {name=l194 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2120 1410 0 1 {name=l195 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 2120 1380 0 1 {name=l196 sig_type=std_logic lab=vss}
T {refresh to the replica level} 2160 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1540 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1510 0 1 {name=l197 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 80 1540 0 0 {name=l198 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 1570 0 1 {name=l199 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 120 1540 0 1 {name=l200 sig_type=std_logic lab=vss}
T {across the sense capacitor in phase 2} 160 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1540 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l201 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 480 1540 0 0 {name=l202 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 520 1510 0 1 {name=l203 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 520 1540 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 560 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l205 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 880 1540 0 0 {name=l206 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 920 1570 0 1 {name=l207 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 920 1540 0 1 {name=l208 sig_type=std_logic lab=vss}
T {gate-side plate, low level: NMOS alone} 960 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1540 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 1 {name=l209 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 1280 1540 0 0 {name=l210 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1320 1570 0 1 {name=l211 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1320 1540 0 1 {name=l212 sig_type=std_logic lab=vss}
T {across the sense capacitor in phase 2} 1360 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1540 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l213 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 1680 1540 0 0 {name=l214 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1720 1510 0 1 {name=l215 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1720 1540 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {PMOS half of the gate} 1760 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1540 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l217 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 2080 1540 0 0 {name=l218 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2120 1570 0 1 {name=l219 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2120 1540 0 1 {name=l220 sig_type=std_logic lab=vss}
T {gate-side plate, low level: NMOS alone} 2160 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1700 0 0 {name=C9 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 100 1670 0 0 {name=l221 sig_type=std_logic lab=bp}
C {lab_pin.sym} 100 1730 0 0 {name=l222 sig_type=std_logic lab=vss}
T {wire load estimate} 140 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 1700 0 0 {name=C10 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 1670 0 0 {name=l223 sig_type=std_logic lab=bn}
C {lab_pin.sym} 500 1730 0 0 {name=l224 sig_type=std_logic lab=vss}
T {wire load estimate} 540 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1700 0 0 {name=C11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l225 sig_type=std_logic lab=ap}
C {lab_pin.sym} 900 1730 0 0 {name=l226 sig_type=std_logic lab=vss}
T {MIM bottom plate and wire estimate} 940 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1700 0 0 {name=C12 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 1670 0 0 {name=l227 sig_type=std_logic lab=an}
C {lab_pin.sym} 1300 1730 0 0 {name=l228 sig_type=std_logic lab=vss}
T {MIM bottom plate and wire estimate} 1340 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1700 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=l229 sig_type=std_logic lab=sgp}
C {lab_pin.sym} 1700 1730 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire load estimate} 1740 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1700 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1670 0 0 {name=l231 sig_type=std_logic lab=sgn}
C {lab_pin.sym} 2100 1730 0 0 {name=l232 sig_type=std_logic lab=vss}
T {wire load estimate} 2140 1740 0 0 0.15 0.15 {}
