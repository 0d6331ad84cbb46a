* sadrctrim modulator

.subckt modulator inp inn clk d0 d1 d2 d3 cal bit vdd vss

* bias, common mode and DAC reference
xbias ib_ota1 ib_ota2 ib_ref vcm vdd vss bias
xref ib_ref iref_src iref_snk vdd vss reference

* clock phases
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phic vdd vss clockgen

* first integrator and its DAC at the virtual grounds
xint1 inp inn vgp vgn v1p v1n v2p v2n d0 d1 d2 d3 cal vcm ib_ota1 vdd vss integrator1
xdac vgp vgn bit bitb cal iref_src iref_snk vdd vss dac

* limit v1 during the search, level from the DAC's mirror gate
xlim v1p v1n vgp vgn iref_snk cal vdd vss limit

* second integrator
xint2 v1p v1n sgp sgn v2p v2n cmfb cmref vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss integrator2
xota2 sgp sgn v2p v2n cmfb cmref ib_ota2 vdd vss ota2

* feedforward sum and quantizer
xsum v1p v1n v2p v2n sump sumn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss summer
xcmp sump sumn phic bit bitb vdd vss comparator

.ends modulator
