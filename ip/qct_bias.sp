* qct_bias: constant-gm bias with a current-sensing start-up.
* Ports: ib1..ib4 (10 uA each, sourced by PMOS mirrors into the clients' NMOS
* diodes, pin at about 0.4..0.6 V), vdd, vss.
* Core: M1 (1x, diode, vbn) and M2 (4x, source on Rs) under the PMOS mirror M3
* (diode, vbp) / M4. With K = 4 the loop sets gm(M1) = 1/Rs, so the current
* follows 1/(mu Rs^2) and not the supply.
* Start-up: MS1 (weak, always on) pulls su up while the core is off; MS3 then
* passes current from vbp into vbn. MS2, a copy of M1, senses the core current
* itself, so su falls only once the core carries several times MS1's current,
* whatever the supply ramp did before.
.subckt qct_bias ib1 ib2 ib3 ib4 vdd vss
* core NMOS: w/l 4u/1u, 2.5 uA/um: tables/gmid_nmos_*.csv (L 1, VDS 0.3) give
* gm/ID 13.3 and VGS 0.35 V at tt, 0.42 V at ss_cold (leaves room for the PMOS
* side at 1.08 V); M2 = four fingers of M1 for K = 4 (matched, same L)
XM1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
XM2 vbp vbn ns vss sg13_lv_nmos w=16u l=1u ng=4
* Rs: gm(M1) = 1/Rs; 1u x 30u rppd (7.78 kOhm typ: 256.9 ohm/um x l + 70 heads) gives 10.5 uA
* at tt (6.4 uA ss_cold, 11.6 ss_hot, 10.4 ff_cold: gm held, not current)
XRS ns vss vss rppd w=1u l=30u b=0
* PMOS mirror: w/l 4u/1u, 2.5 uA/um: tables/gmid_pmos_*.csv (L 1, VDS 0.3) give
* gm/ID 7.4 at tt (vsat about 2/7.4 = 0.27 V) and VSG 0.60 V tt, 0.65 V ss_cold;
* L 1u for gm/gds near 30, so the outputs hold 10 uA into a 0.4..0.6 V pin
XM3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM4 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* outputs: copies of M3/M4 (same size: 1:1 mirror, 10 uA each)
XM5 ib1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM6 ib2 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM7 ib3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XM8 ib4 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* start-up (MS1 .op, drain at vss: 0.54 uA tt, 0.29 ss_hot, 0.42 ss_cold, 0.90 ff_cold)
* MS1: gate on vss, w/l 0.3u/20u: 0.3..0.9 uA over corners (under a tenth of the
* 10 uA that MS2 sinks once the core runs), enough to lift su in nanoseconds
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
* MS2: copy of M1, sinks the core current from su
XMS2 su vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
* MS3: on while su is high, passes current from vbp into vbn (pulls the PMOS gate
* down and the NMOS gate up at once); off with su low (vgs = -vbn)
XMS3 vbp su vbn vss sg13_lv_nmos w=1u l=0.5u ng=1
* MS3 1u/0.5u: a small switch, it only has to tip the core out of its zero-current
* state (no table entry)
.ends qct_bias
