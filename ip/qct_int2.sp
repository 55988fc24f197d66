* qct_int2: second integrator, inverting active-RC, with its DAC slice and C2 trim bank
.subckt qct_int2 ip in d db vrefp vrefn vcm t0 t1 t2 op on fp fn ib1 ib2 vdd vss
xota gp gn op on cmc ib1 vdd vss qct_ota
xcmfb fp fn vcm cmc ib2 vdd vss qct_cmfb
xdac d db vrefp vrefn vp vn vdd vss qct_dac

* R21 21.9 kohm a side in four segments of 256.9 ohm/um x l + 70 ohm
XRIp1 ip rip1 vss rppd w=1u l=21.04u b=0
XRIp2 rip1 rip2 vss rppd w=1u l=21.04u b=0
XRIp3 rip2 rip3 vss rppd w=1u l=21.04u b=0
XRIp4 rip3 gn vss rppd w=1u l=21.04u b=0
XRIn1 in rin1 vss rppd w=1u l=21.04u b=0
XRIn2 rin1 rin2 vss rppd w=1u l=21.04u b=0
XRIn3 rin2 rin3 vss rppd w=1u l=21.04u b=0
XRIn4 rin3 gp vss rppd w=1u l=21.04u b=0
* Rd2 and the DAC switch's 28 ohm (tt) make the fitted 34.79 kohm arm (make fit,
* doc/loop.md)
XRDp1 vp rdp1 vss rppd w=1u l=67.39u b=0
XRDp2 rdp1 gp vss rppd w=1u l=67.39u b=0
XRDn1 vn rdn1 vss rppd w=1u l=67.39u b=0
XRDn2 rdn1 gn vss rppd w=1u l=67.39u b=0

* C2 bank: Cnom (0.80 + code/15), unit 127 fF (9.147u square cmim); Cnom is
* R21 C2 = T/c1 less the 5 % that OTA2's finite bandwidth added at its former
* 1.4 pF, so that code 3 is nominal at tt (+0.6 % with 1.0 pF, benches/trim.inc);
* top plate on the virtual ground
XCFp1 gn fp cap_cmim w=9.147u l=9.147u
XCFp2 gn fp cap_cmim w=9.147u l=9.147u
XCFp3 gn fp cap_cmim w=9.147u l=9.147u
XCFp4 gn fp cap_cmim w=9.147u l=9.147u
XCFp5 gn fp cap_cmim w=9.147u l=9.147u
XCFp6 gn fp cap_cmim w=9.147u l=9.147u
XCFp7 gn fp cap_cmim w=9.147u l=9.147u
XCFp8 gn fp cap_cmim w=9.147u l=9.147u
XCFp9 gn fp cap_cmim w=9.147u l=9.147u
XCFp10 gn fp cap_cmim w=9.147u l=9.147u
XCFp11 gn fp cap_cmim w=9.147u l=9.147u
XCFp12 gn fp cap_cmim w=9.147u l=9.147u
XCFn1 gp fn cap_cmim w=9.147u l=9.147u
XCFn2 gp fn cap_cmim w=9.147u l=9.147u
XCFn3 gp fn cap_cmim w=9.147u l=9.147u
XCFn4 gp fn cap_cmim w=9.147u l=9.147u
XCFn5 gp fn cap_cmim w=9.147u l=9.147u
XCFn6 gp fn cap_cmim w=9.147u l=9.147u
XCFn7 gp fn cap_cmim w=9.147u l=9.147u
XCFn8 gp fn cap_cmim w=9.147u l=9.147u
XCFn9 gp fn cap_cmim w=9.147u l=9.147u
XCFn10 gp fn cap_cmim w=9.147u l=9.147u
XCFn11 gp fn cap_cmim w=9.147u l=9.147u
XCFn12 gp fn cap_cmim w=9.147u l=9.147u

* trim groups of 1, 2 and 4 units on transmission gates (8u a unit: a zero
* above 600 MHz at ss, -40 C); keepers tie an unused group to the output
XCT0p1 u0p fp cap_cmim w=9.147u l=9.147u
XSN0p u0p t0 gn vss sg13_lv_nmos w=8u l=0.5u ng=2
XSP0p u0p t0b gn vdd sg13_lv_pmos w=8u l=0.5u ng=2
XKN0p u0p t0b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP0p u0p t0 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT0n1 u0n fn cap_cmim w=9.147u l=9.147u
XSN0n u0n t0 gp vss sg13_lv_nmos w=8u l=0.5u ng=2
XSP0n u0n t0b gp vdd sg13_lv_pmos w=8u l=0.5u ng=2
XKN0n u0n t0b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP0n u0n t0 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT1p1 u1p fp cap_cmim w=9.147u l=9.147u
XCT1p2 u1p fp cap_cmim w=9.147u l=9.147u
XSN1p u1p t1 gn vss sg13_lv_nmos w=16u l=0.5u ng=4
XSP1p u1p t1b gn vdd sg13_lv_pmos w=16u l=0.5u ng=4
XKN1p u1p t1b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP1p u1p t1 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT1n1 u1n fn cap_cmim w=9.147u l=9.147u
XCT1n2 u1n fn cap_cmim w=9.147u l=9.147u
XSN1n u1n t1 gp vss sg13_lv_nmos w=16u l=0.5u ng=4
XSP1n u1n t1b gp vdd sg13_lv_pmos w=16u l=0.5u ng=4
XKN1n u1n t1b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP1n u1n t1 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT2p1 u2p fp cap_cmim w=9.147u l=9.147u
XCT2p2 u2p fp cap_cmim w=9.147u l=9.147u
XCT2p3 u2p fp cap_cmim w=9.147u l=9.147u
XCT2p4 u2p fp cap_cmim w=9.147u l=9.147u
XSN2p u2p t2 gn vss sg13_lv_nmos w=32u l=0.5u ng=8
XSP2p u2p t2b gn vdd sg13_lv_pmos w=32u l=0.5u ng=8
XKN2p u2p t2b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP2p u2p t2 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT2n1 u2n fn cap_cmim w=9.147u l=9.147u
XCT2n2 u2n fn cap_cmim w=9.147u l=9.147u
XCT2n3 u2n fn cap_cmim w=9.147u l=9.147u
XCT2n4 u2n fn cap_cmim w=9.147u l=9.147u
XSN2n u2n t2 gp vss sg13_lv_nmos w=32u l=0.5u ng=8
XSP2n u2n t2b gp vdd sg13_lv_pmos w=32u l=0.5u ng=8
XKN2n u2n t2b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP2n u2n t2 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1

* trim-bit inverters
XIN0 t0b t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire loads, 0.15 fF/um over the floorplan's net lengths
cwgp gp vss 5f
cwgn gn vss 5f
cwfp fp vss 10f
cwfn fn vss 10f
cwvp vp vss 5f
cwvn vn vss 5f
cwcmc cmc vss 5f
.ends qct_int2
