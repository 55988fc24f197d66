* qct_bias: constant-gm bias with a current-sensing start-up, four 10 uA outputs
.subckt qct_bias ib1 ib2 ib3 ib4 vdd vss

* core: K = 4 sets gm(M1) = 1/Rs; gm/ID 13.3 (L 1u, VDS 0.3, tt, 2.5 uA/um)
XM1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
XM2 vbp vbn ns vss sg13_lv_nmos w=16u l=1u ng=4
* gm(M1) = 1/Rs: 7.78 kohm, 10.5 uA at tt
XRS ns vss vss rppd w=1u l=30u b=0

* PMOS mirror, L 1u for gm/gds near 30 into a 0.4..0.6 V pin
XM3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM4 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM5 ib1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM6 ib2 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM7 ib3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM8 ib4 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* start-up: MS1 lifts su with under a tenth of the core current; MS2, a copy of
* M1, pulls su down only once the core itself runs, whatever the supply ramp did
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
XMS2 su vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
* small switch: it only tips the core out of its zero-current state
XMS3 vbp su vbn vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends qct_bias
