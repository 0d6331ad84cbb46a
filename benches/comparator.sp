* Comparator and latch with the summer over 64 periods of small inputs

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
xlo1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlo2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* v1 of +-1 mV from 100 ns into each period: 8 start-up periods, 16 held high, 16 held low, 32 alternating
vv1 v1d 0 pwl(0u 0m 3.225u 0m 3.226u 1m 9.475u 1m 9.476u -1m 15.725u -1m 15.726u 1m 16.1156u 1m
+ 16.1166u -1m 16.5063u -1m 16.5072u 1m 16.8969u 1m 16.8979u -1m 17.2875u -1m 17.2885u 1m
+ 17.6781u 1m 17.6791u -1m 18.0687u -1m 18.0697u 1m 18.4594u 1m 18.4604u -1m 18.85u -1m 18.851u 1m
+ 19.2406u 1m 19.2416u -1m 19.6312u -1m 19.6322u 1m 20.0219u 1m 20.0229u -1m 20.4125u -1m
+ 20.4135u 1m 20.8031u 1m 20.8041u -1m 21.1938u -1m 21.1947u 1m 21.5844u 1m 21.5854u -1m 21.975u -1m
+ 21.976u 1m 22.3656u 1m 22.3666u -1m 22.7563u -1m 22.7572u 1m 23.1469u 1m 23.1479u -1m 23.5375u -1m
+ 23.5385u 1m 23.9281u 1m 23.9291u -1m 24.3188u -1m 24.3197u 1m 24.7094u 1m 24.7104u -1m 25.1u -1m
+ 25.101u 1m 25.4906u 1m 25.4916u -1m 25.8812u -1m 25.8822u 1m 26.2719u 1m 26.2729u -1m 26.6625u -1m
+ 26.6635u 1m 27.0531u 1m 27.0541u -1m 27.4437u -1m 27.4447u 1m 27.8344u 1m 27.8354u -1m)
ev1p v1p vcm v1d 0 0.5
ev1n vcm v1n v1d 0 0.5
rv2p v2p vcm 1k
rv2n v2n vcm 1k

xsum v1p v1n v2p v2n sump sumn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 summer
xcmp sump sumn phic bit bitb vdd 0 comparator

* DAC as the latch's load, into virtual grounds held at vcm
xdac outp outn bit bitb cal iref_src iref_snk vdd 0 dac
vcal cal 0 0
vhold vcm_hold 0 {vdd/2}
rdp outp vcm_hold 1
rdn outn vcm_hold 1

.option method=gear
.save v(bit) v(phic) v(v1d)
.control
tran 50p 28.125u 0 1n uic
wrdata comparator.txt v(bit) v(phic) v(v1d)
.endc
.end
