* qct_ota: second integrator's OTA, two-stage Miller
.subckt qct_ota ip in op on cmc ib vdd vss

* mirror reference: 4u/2u fingers at 2.5 uA/um, gm/ID 10.4 (L 2u, VDS 0.6, tt)
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1

* tail 100 uA; no cascode, which has no room at ff, 125 C, 1.08 V
XMT s ib vss vss sg13_lv_nmos w=40u l=2u ng=10
* input pair, 50 uA each, gm/ID 20 (L 1u, tt)
XM1a o1a ip s vss sg13_lv_nmos w=128u l=1u ng=16
XM1b o1b in s vss sg13_lv_nmos w=128u l=1u ng=16

* loads on cmc, copies of the qct_cmfb diode (50 uA at balance), gm/ID 11 (L 0.5u,
* 2.1 uA/um); L 0.5u keeps the pole at cmc above the common-mode loop's unity
* gain with 1.0 pF below
XMLa o1a cmc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8
XMLb o1b cmc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8

* second stage, 250 uA: gm/ID 17 (L 0.25u, tt, 1.16 uA/um)
XM2a op o1a vdd vdd sg13_lv_pmos w=216u l=0.25u ng=24
XM2b on o1b vdd vdd sg13_lv_pmos w=216u l=0.25u ng=24
XM3a op ib vss vss sg13_lv_nmos w=100u l=2u ng=25
XM3b on ib vss vss sg13_lv_nmos w=100u l=2u ng=25

* compensation: 1.0 pF for a loop unity gain of 118 to 133 MHz at tt and 92 to
* 99 MHz at ss, -40 C (clean-clone CI run of f7d1614); 1.4 pF gave 69 to 74 MHz
* there. The faster OTA2 was tried for l[1] at ss, -40 C and moved the loop
* shape there by under 0.01 dB (doc/failures.md, Loop shape and distortion at
* the cold corner); it stays, every row holding with it
XCca o1a za cap_cmim w=25.8u l=25.8u
XCcb o1b zb cap_cmim w=25.8u l=25.8u
XRza za op vss rppd w=1u l=3.4u b=0
XRzb zb on vss rppd w=1u l=3.4u b=0
.ends qct_ota
