v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate, static enable} -200 -220 0 0 0.35 0.35 {}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {L=0.5u for the lower threshold at mid-rail; 16u keeps Ron under 1 kOhm at 0.6 V, slow_cold} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS width for equal conductance} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 280 120 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {local inverter for the PMOS gate} 360 40 0 0 0.2 0.2 {}
