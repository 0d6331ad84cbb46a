clock generator edges
* clock driven through an inverter pair with real edges
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 194.3125n 390.625n)
xbuf1 clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbuf2 clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbuf3 clk clk_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbuf4 clk clk_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phic vdd 0 clockgen
* switch gates of the integrator and summer as loads
cl1 phi1 0 150f
cl2 phi1b 0 150f
cl3 phi1e 0 80f
cl4 phi1eb 0 80f
cl5 phi2 0 150f
cl6 phi2b 0 150f
cl7 phic 0 40f
.control
tran 20p 1.6u 0 20p
let half = vdd/2
meas tran t1_rise when v(phi1)=half rise=1 td=700n
meas tran t1e_fall when v(phi1e)=half fall=1 td=700n
meas tran t1_fall when v(phi1)=half fall=1 td=700n
meas tran t2_rise when v(phi2)=half rise=1 td=700n
meas tran tc_rise when v(phic)=half rise=1 td=700n
meas tran t2_fall when v(phi2)=half fall=1 td=700n
meas tran t1e_rise when v(phi1e)=half rise=1 td=1100n
meas tran tc_fall when v(phic)=half fall=1 td=1100n
let edge_lead_ns = (t1_fall - t1e_fall)*1e9
let gap12 = t2_rise - t1_fall
let gap21 = t1e_rise - t2_fall
let gap_ns = 1e9*min(gap12, gap21)
let phic_lag_ns = (tc_rise - t2_rise)*1e9
let phi1_high_ns = (t1_fall - t1_rise)*1e9
let phic_margin_ns = (t1e_rise - tc_fall)*1e9
print edge_lead_ns gap_ns phic_lag_ns phi1_high_ns phic_margin_ns
.endc
.end
