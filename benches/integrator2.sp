second integrator loop stability in its integrating phase
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib vdd ib 5u

* integrating phase held static
vp1 phi1 0 0
vp1b phi1b 0 {vdd}
vp1e phi1e 0 0
vp1eb phi1eb 0 {vdd}
vp2 phi2 0 {vdd}
vp2b phi2b 0 0

* first integrator outputs held at vcm through 1 kOhm
rv1p v1p vcm 1k
rv1n v1n vcm 1k

xnet v1p v1n netp netn v2p v2n cmfb_net cmref vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 integrator2
xota sgp sgn v2p v2n cmfb_amp cmref ib vdd 0 ota2

* differential injection between the network and the OTA inputs
vinjp sgp netp dc 0 ac {0.5*dm}
vinjn sgn netn dc 0 ac {-0.5*dm}

* common-mode loop: broken at the sink gates, network side loaded by a replica of them
vcmtest cmfb_amp cmfb_dc dc 0 ac {1-dm}
rnet cmfb_net cmfb_dc 1e15
ccmac cmfb_dc 0 1

* DC servo in the bench only: sets the sink gates for an output common mode at vcm
bservo srv 0 v = v(cmref) + 20*((v(v2p) + v(v2n))/2 - v(vcm))
lsrv srv cmfb_dc 1e6
xrep1 repd cmfb_net 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xrep2 repd cmfb_net 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
vrepd repd 0 0.15

* DC path in the bench only: 100 MOhm across each integrating capacitor
rdcp netp v2n 100meg
rdcn netn v2p 100meg

* next stage: resonator divider and summing capacitor
rlp v2p vcm 500k
rln v2n vcm 500k
clp v2p 0 100f
cln v2n 0 100f

.param dm=1
.control
op
let cm_out = (v(v2p) + v(v2n))/2
let dm_out = v(v2p) - v(v2n)
print cm_out dm_out v(vcm)
if abs(cm_out - v(vcm)) > 0.05 | abs(dm_out) > 0.1
  echo operating point check failed: outputs away from vcm
  quit 1
end
ac dec 40 10 1g
let loop = -(v(netp) - v(netn))/(v(sgp) - v(sgn))
let mag = db(loop)
meas ac fu when mag=0 fall=1
let ph = 180/pi*cph(loop)
meas ac ph_u find ph at=fu
meas ac gain_lf find mag at=100
let phase_margin_deg = 180 + ph_u
let loop_gain_db = gain_lf
print phase_margin_deg loop_gain_db
alterparam dm=0
reset
op
ac dec 40 10 1g
let cmloop = -v(cmfb_net)/v(cmfb_amp)
let cmmag = db(cmloop)
meas ac fu_cm when cmmag=0 fall=1
let cmph = 180/pi*cph(cmloop)
meas ac ph_cm find cmph at=fu_cm
let cm_phase_margin_deg = 180 + ph_cm
print cm_phase_margin_deg
.endc
.end
