* First integrator, active RC with trimmed capacitor array

.subckt integrator1 inp inn vgp vgn v1p v1n v2p v2n d0 d1 d2 d3 cal vcm ib vdd vss

* place the amplifier, vgp on its + input
xamp vgp vgn v1p v1n vcm ib vdd vss ota1

* split each input resistor at its midpoint
* Each leg is 2 x 50 kOhm of rppd at 2 um, the width of the DAC's reference resistor, so Idac R tracks.
xrinp1 inp midp vss rppd w=2u l=386.6u m=1 b=0
xrinp2 midp innerp vss rppd w=2u l=386.6u m=1 b=0
xrinn1 inn midn vss rppd w=2u l=386.6u m=1 b=0
xrinn2 midn innern vss rppd w=2u l=386.6u m=1 b=0

* open the series switches during calibration
* Each switch is six PMOS devices with their gate on cal and their well on the virtual ground, so no
* terminal sits on vdd. A transmission gate here carries the full-scale current in moderate inversion at
* slow_cold, and its on-resistance moved 8%/V with vdd through the NMOS gate and the PMOS well.
xserp1 innerp cal vgp vgp sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xserp2 innerp cal vgp vgp sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xserp3 innerp cal vgp vgp sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xserp4 innerp cal vgp vgp sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xserp5 innerp cal vgp vgp sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xserp6 innerp cal vgp vgp sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xsern1 innern cal vgn vgn sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xsern2 innern cal vgn vgn sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xsern3 innern cal vgn vgn sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xsern4 innern cal vgn vgn sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xsern5 innern cal vgn vgn sg13_lv_pmos w=32u l=0.25u ng=8 m=1
xsern6 innern cal vgn vgn sg13_lv_pmos w=32u l=0.25u ng=8 m=1

* tie the midpoints to vcm during calibration
* A live sensor then sees only R/2 to vcm, and nothing reaches the virtual grounds.
xmidp midp vcm cal vdd vss tgate
xmidn midn vcm cal vdd vss tgate

* connect the calibration resistors during calibration
* Each switch sits at its virtual ground, so in normal operation that node sees only the switch's
* off capacitance, not the resistor's 0.13 pF to substrate.
xcalp vgp calp cal vdd vss tgate
xcaln vgn caln cal vdd vss tgate
xrcalp calp vcm vss rppd w=2u l=773.2u m=1 b=0
xrcaln caln vcm vss rppd w=2u l=773.2u m=1 b=0

* feed v2 back through a 1/20 divider and Rg
* The divider (380 kOhm over 20 kOhm to vcm) and Rg = 418 kOhm act as 8.7 MOhm from v2, for resonator
* zeros at 11.5 kHz with k2 = 0.172. v2n drives vgp, so the path subtracts from v1. All at 2 um like the
* input resistors, so the zeros follow the RC product; long bodies are drawn folded.
xrtopn v2n tapn vss rppd w=2u l=2931.6u m=1 b=0
xrbotn tapn vcm vss rppd w=2u l=154.0u m=1 b=0
xrgp tapn vgp vss rppd w=2u l=3221.7u m=1 b=0
xrtopp v2p tapp vss rppd w=2u l=2931.6u m=1 b=0
xrbotp tapp vcm vss rppd w=2u l=154.0u m=1 b=0
xrgn tapp vgn vss rppd w=2u l=3221.7u m=1 b=0

* close the loops with the arrays
xarrayp vgp v1n d0 d1 d2 d3 vdd vss caparray
xarrayn vgn v1p d0 d1 d2 d3 vdd vss caparray

.ends integrator1
