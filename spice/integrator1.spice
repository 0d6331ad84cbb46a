* First integrator, active RC with trimmed capacitor array

.subckt integrator1 inp inn vgp vgn v1p v1n v2p v2n d0 d1 d2 d3 cal vcm ib vdd vss

* place the amplifier, vgp on its + input
xamp vgp vgn v1p v1n vcm ib vdd vss ota1

* invert the calibration enable
xcalbp cal_b cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcalbn cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* split each input resistor at its midpoint
* Each leg is 2 x 50 kOhm of rppd at 2 um, the width of the DAC's reference resistor, so Idac R tracks.
xrinp1 inp midp vss rppd w=2u l=386.6u m=1 b=0
xrinp2 midp innerp vss rppd w=2u l=386.6u m=1 b=0
xrinn1 inn midn vss rppd w=2u l=386.6u m=1 b=0
xrinn2 midn innern vss rppd w=2u l=386.6u m=1 b=0

* open the series switches during calibration
xserp innerp vgp cal_b vdd vss tgate
xsern innern vgn cal_b vdd vss tgate

* tie the midpoints to vcm during calibration
* A live sensor then sees only R/2 to vcm, and nothing reaches the virtual grounds.
xmidp midp vcm cal vdd vss tgate
xmidn midn vcm cal vdd vss tgate

* connect the calibration resistors during calibration
* Each switch sits at its virtual ground, so in normal operation that node sees only the switch's
* off capacitance, not the resistor's 0.13 pF to substrate.
xcalp vgp calp cal vdd vss tgate
xcaln vgn caln cal vdd vss tgate
xrcalp1 calp calmidp vss rppd w=2u l=386.6u m=1 b=0
xrcalp2 calmidp vcm vss rppd w=2u l=386.6u m=1 b=0
xrcaln1 caln calmidn vss rppd w=2u l=386.6u m=1 b=0
xrcaln2 calmidn vcm vss rppd w=2u l=386.6u m=1 b=0

* feed v2 back through a 1/50 divider and Rg
* The divider (250 kOhm over 5.1 kOhm to vcm) and Rg = 500 kOhm act as 25 MOhm from v2. v2n drives vgp,
* so the path subtracts from v1. Every segment but the 5.1 kOhm one is a 50 kOhm input-resistor unit.
xrtopn1 v2n topn1 vss rppd w=2u l=386.6u m=1 b=0
xrtopn2 topn1 topn2 vss rppd w=2u l=386.6u m=1 b=0
xrtopn3 topn2 topn3 vss rppd w=2u l=386.6u m=1 b=0
xrtopn4 topn3 topn4 vss rppd w=2u l=386.6u m=1 b=0
xrtopn5 topn4 tapn vss rppd w=2u l=386.6u m=1 b=0
xrbotn tapn vcm vss rppd w=2u l=39.1u m=1 b=0
xrtopp1 v2p topp1 vss rppd w=2u l=386.6u m=1 b=0
xrtopp2 topp1 topp2 vss rppd w=2u l=386.6u m=1 b=0
xrtopp3 topp2 topp3 vss rppd w=2u l=386.6u m=1 b=0
xrtopp4 topp3 topp4 vss rppd w=2u l=386.6u m=1 b=0
xrtopp5 topp4 tapp vss rppd w=2u l=386.6u m=1 b=0
xrbotp tapp vcm vss rppd w=2u l=39.1u m=1 b=0
xrgp1 tapn rgp1 vss rppd w=2u l=386.6u m=1 b=0
xrgp2 rgp1 rgp2 vss rppd w=2u l=386.6u m=1 b=0
xrgp3 rgp2 rgp3 vss rppd w=2u l=386.6u m=1 b=0
xrgp4 rgp3 rgp4 vss rppd w=2u l=386.6u m=1 b=0
xrgp5 rgp4 rgp5 vss rppd w=2u l=386.6u m=1 b=0
xrgp6 rgp5 rgp6 vss rppd w=2u l=386.6u m=1 b=0
xrgp7 rgp6 rgp7 vss rppd w=2u l=386.6u m=1 b=0
xrgp8 rgp7 rgp8 vss rppd w=2u l=386.6u m=1 b=0
xrgp9 rgp8 rgp9 vss rppd w=2u l=386.6u m=1 b=0
xrgp10 rgp9 vgp vss rppd w=2u l=386.6u m=1 b=0
xrgn1 tapp rgn1 vss rppd w=2u l=386.6u m=1 b=0
xrgn2 rgn1 rgn2 vss rppd w=2u l=386.6u m=1 b=0
xrgn3 rgn2 rgn3 vss rppd w=2u l=386.6u m=1 b=0
xrgn4 rgn3 rgn4 vss rppd w=2u l=386.6u m=1 b=0
xrgn5 rgn4 rgn5 vss rppd w=2u l=386.6u m=1 b=0
xrgn6 rgn5 rgn6 vss rppd w=2u l=386.6u m=1 b=0
xrgn7 rgn6 rgn7 vss rppd w=2u l=386.6u m=1 b=0
xrgn8 rgn7 rgn8 vss rppd w=2u l=386.6u m=1 b=0
xrgn9 rgn8 rgn9 vss rppd w=2u l=386.6u m=1 b=0
xrgn10 rgn9 vgn vss rppd w=2u l=386.6u m=1 b=0

* close the loops with the arrays
xarrayp vgp v1n d0 d1 d2 d3 vdd vss caparray
xarrayn vgn v1p d0 d1 d2 d3 vdd vss caparray

* add wire loads at the virtual grounds
xwirep vgp vss cparasitic C=20f
xwiren vgn vss cparasitic C=20f

.ends integrator1
