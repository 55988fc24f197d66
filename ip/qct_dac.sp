* qct_dac: NRZ DAC slice, d high puts vrefp on vp and vrefn on vn
.subckt qct_dac d db vrefp vrefn vp vn vdd vss

* drivers: two inverters on each of d and db, so that vp and vn switch together;
* the second stage drives about 0.6 pF of switch and dummy gates
XD1N da d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD1P da d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD2N dd da vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XD2P dd da vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XE1N ea db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XE1P ea db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XE2N ddb ea vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XE2P ddb ea vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12

* vrefp switches: PMOS-weighted, the only device with overdrive at 0.85 V;
* 42 ohm at ss, -40 C, 1.08 V (make switches), under 1 % of Rd1
XSPP vrefp ddb vp vdd sg13_lv_pmos w=120u l=0.13u ng=24
XSPN vrefp dd vp vss sg13_lv_nmos w=6u l=0.3u ng=1
XSNP vrefp dd vn vdd sg13_lv_pmos w=120u l=0.13u ng=24
XSNN vrefp ddb vn vss sg13_lv_nmos w=6u l=0.3u ng=1

* vrefn switches: NMOS-weighted at L 0.3u, the least Ron for its area at 0.35 V;
* 28 ohm at ss, -40 C, 1.08 V
XRPN vrefn ddb vp vss sg13_lv_nmos w=84u l=0.3u ng=12
XRPP vrefn dd vp vdd sg13_lv_pmos w=12u l=0.13u ng=3
XRNN vrefn dd vn vss sg13_lv_nmos w=84u l=0.3u ng=12
XRNP vrefn ddb vn vdd sg13_lv_pmos w=12u l=0.13u ng=3

* dummy switches, half the main switches' size, source and drain on the output,
* gates on the opposite phase: when d changes, the main switches' gates move
* one way and dump their channel charge into vp and vn against the step; the
* dummies take back the half that comes out on the output side. Without them
* the kick reads as a 1.3 ns (tt) to 2.3 ns (ss, -40 C) late step at references
* reduced to vcm +- 25 mV, where Ron reaches 320 ohm, against 0.3 to 0.5 ns at
* 0.85/0.35 V; with them 0.2 to 0.5 ns at both (doc/failures.md, Loop shape
* and distortion at the cold corner)
XDPP vp dd vp vdd sg13_lv_pmos w=60u l=0.13u ng=12
XDPN vp dd vp vss sg13_lv_nmos w=42u l=0.3u ng=6
XDNP vn ddb vn vdd sg13_lv_pmos w=60u l=0.13u ng=12
XDNN vn ddb vn vss sg13_lv_nmos w=42u l=0.3u ng=6
.ends qct_dac
