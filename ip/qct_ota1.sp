* qct_ota1: first integrator's OTA, two-stage Miller, sized for in-band noise
.subckt qct_ota1 ip in op on cmc ib vdd vss

* mirror reference: 4u/2u fingers at 2.5 uA/um, gm/ID 10.4 (L 2u, VDS 0.6, tt)
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1

* tail: all of it from the common-mode control, 35 copies of the qct_cmfb1 output
* finger, so that a ratio error of the loads moves the output common mode least;
* L 1u, not 2u, puts the pole of the mirror's gates above the common-mode loop's
* unity gain, which OTA1's 6 pF moved up (doc/failures.md, Loop shape and
* distortion at the cold corner)
XMTC s cmc vss vss sg13_lv_nmos w=70u l=1u ng=35

* input pair, 200 uA each: gm/ID 21 (L 2u, tt, 0.28 uA/um); 1440 um2 for flicker
* and offset (kf 200..350 uV2um2, tables/flicker_nmos_*); no cascode, which has
* no room at ff, 125 C, 1.08 V with the inputs at 0.6 V
XM1a o1a ip s vss sg13_lv_nmos w=720u l=2u ng=24
XM1b o1b in s vss sg13_lv_nmos w=720u l=2u ng=24

* loads on a fixed gate, 200 uA each: gm/ID 9 (L 4u, tt, 0.44 uA/um), so that
* gm(load)/gm(pair) stays near 0.4 and the PMOS flicker (kf 700..1050) is
* divided by 1800 um2; their VDS is VSG of M2
XMBL vbl ib vss vss sg13_lv_nmos w=20u l=2u ng=5
XMLD vbl vbl vdd vdd sg13_lv_pmos w=125u l=4u ng=5
XMLa o1a vbl vdd vdd sg13_lv_pmos w=450u l=4u ng=18
XMLb o1b vbl vdd vdd sg13_lv_pmos w=450u l=4u ng=18

* second stage, 390 uA: gm/ID 17 (L 0.25u, tt, 1.2 uA/um)
XM2a op o1a vdd vdd sg13_lv_pmos w=320u l=0.25u ng=32
XM2b on o1b vdd vdd sg13_lv_pmos w=320u l=0.25u ng=32
XM3a op ib vss vss sg13_lv_nmos w=140u l=2u ng=35
XM3b on ib vss vss sg13_lv_nmos w=140u l=2u ng=35

* compensation: 6 pF a side, four squares since one MIM may not exceed 5625 um2;
* 9 pF left OTA1's loop near 50 MHz at ss, -40 C (pm bench, extracted int1),
* where its slow answer to each DAC step set a third harmonic of -82.5 dBc
* (doc/failures.md, Loop shape and distortion at the cold corner); 6 pF gives
* 62 to 66 MHz there and -89.8 dBc (clean-clone CI run of f7d1614)
XCca1 o1a za cap_cmim w=31.6u l=31.6u
XCca2 o1a za cap_cmim w=31.6u l=31.6u
XCca3 o1a za cap_cmim w=31.6u l=31.6u
XCca4 o1a za cap_cmim w=31.6u l=31.6u
XCcb1 o1b zb cap_cmim w=31.6u l=31.6u
XCcb2 o1b zb cap_cmim w=31.6u l=31.6u
XCcb3 o1b zb cap_cmim w=31.6u l=31.6u
XCcb4 o1b zb cap_cmim w=31.6u l=31.6u
XRza za op vss rppd w=1u l=1.67u b=0
XRzb zb on vss rppd w=1u l=1.67u b=0
.ends qct_ota1
