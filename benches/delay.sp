* Sampling instant to DAC switching: clock generator, summer, comparator, latch and DAC


* supply ramp from zero, since the latch and the reference have no reliable operating point together
vsup vdd 0 pwl(0 0 1u {vdd})

* clock through an inverter pair with real edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 194.3125n 390.625n)
xclk1 clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk2 clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclk3 clk clk_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk4 clk clk_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* bias, reference and clock phases
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xref ib_ref iref_src iref_snk vdd 0 reference
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phic vdd 0 clockgen
vload1 ib_ota1 lo1 0
vload2 ib_ota2 lo2 0
xlo1 lo1 lo1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlo2 lo2 lo2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* integrator outputs: v1 steps by +-2 mV each period so that every decision flips
vv1 v1d 0 pulse({-0.002} {0.002} 100n 1n 1n 389.625n 781.25n)
ev1p v1p vcm v1d 0 0.5
ev1n vcm v1n v1d 0 0.5
rv2p v2p vcm 1k
rv2n v2n vcm 1k

xsum v1p v1n v2p v2n sump sumn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 summer
xcmp sump sumn phic bit bitb vdd 0 comparator

* DAC into virtual grounds held at vcm
xdac outp outn bit bitb cal iref_src iref_snk vdd 0 dac
vcal cal 0 0
vvgp vgp_hold vcm_hold 0
vvgn vgn_hold vcm_hold 0
vhold vcm_hold 0 {vdd/2}
rdp outp vgp_hold 1
rdn outn vgn_hold 1

.option method=gear
.control
* measure after 24 periods, once the DAC's filter drivers have settled (design notes)
tran 50p 10.65u 0 100p uic
let half = 0.5*v(vdd)[length(v(vdd))-1]
let idac = i(vvgp)
meas tran ibefore find idac at=9.45u
meas tran iafter find idac at=9.85u
let imid = (ibefore + iafter)/2
let idac_step_ua = abs(iafter - ibefore)*1e6
meas tran t_sample1 when v(phi1e)=half fall=1 td=9250n
meas tran t_dac1 when idac=imid cross=1 td=9250n
meas tran t_sample2 when v(phi1e)=half fall=1 td=9640n
meas tran t_dac2 when idac=imid cross=1 td=9640n
let delay1 = (t_dac1 - t_sample1)*1e9
let delay2 = (t_dac2 - t_sample2)*1e9
let sampling_to_dac_ns = max(delay1, delay2)
let eld_pct = sampling_to_dac_ns/390.625*100

* mean DAC current over two toggling periods: zero for symmetric edges
meas tran itoggle avg idac from=9.45u to=10.23125u
let edge_error_pct = itoggle/(idac_step_ua*0.5e-6)*100
print idac_step_ua delay1 delay2 sampling_to_dac_ns eld_pct edge_error_pct
.endc
.end
