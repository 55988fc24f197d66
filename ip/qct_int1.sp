* qct_int1: first integrator, inverting active-RC, with its DAC slice and C1 trim bank
.subckt qct_int1 ip in d db vrefp vrefn vcm t0 t1 t2 op on fp fn ib1 ib2 vdd vss
xota gp gn op on cmc ib1 vdd vss qct_ota1
xcmfb fp fn vcm cmc ib2 vdd vss qct_cmfb1
xdac d db vrefp vrefn vp vn vdd vss qct_dac

* Rin1 5.6 kohm a side in four segments of 256.9 ohm/um x l + 70 ohm, to interleave
* with Rd1; 5.6 kohm holds the four arms near 13 uV in band at 125 C, wcs
XRIp1 ip rip1 vss rppd w=1u l=5.177u b=0
XRIp2 rip1 rip2 vss rppd w=1u l=5.177u b=0
XRIp3 rip2 rip3 vss rppd w=1u l=5.177u b=0
XRIp4 rip3 gn vss rppd w=1u l=5.177u b=0
XRIn1 in rin1 vss rppd w=1u l=5.177u b=0
XRIn2 rin1 rin2 vss rppd w=1u l=5.177u b=0
XRIn3 rin2 rin3 vss rppd w=1u l=5.177u b=0
XRIn4 rin3 gp vss rppd w=1u l=5.177u b=0
* Rd1 is Rin1 less the DAC switch's 28 ohm at tt, so that the two arms match
XRDp1 vp rdp1 vss rppd w=1u l=5.150u b=0
XRDp2 rdp1 rdp2 vss rppd w=1u l=5.150u b=0
XRDp3 rdp2 rdp3 vss rppd w=1u l=5.150u b=0
XRDp4 rdp3 gp vss rppd w=1u l=5.150u b=0
XRDn1 vn rdn1 vss rppd w=1u l=5.150u b=0
XRDn2 rdn1 rdn2 vss rppd w=1u l=5.150u b=0
XRDn3 rdn2 rdn3 vss rppd w=1u l=5.150u b=0
XRDn4 rdn3 gn vss rppd w=1u l=5.150u b=0

* C1 bank: 11 fixed and 7 trim units of 1.053 pF (26.44u square cmim), so that
* codes 0 and 7 reach ss with wcs and ff with bcs passives; top plate on the
* virtual ground. 26.44u, 1.8 % more than 26.21u, puts code 3 back at -2.6 % at
* tt after OTA1's 6 pF took its own lag out of the RC (benches/trim.inc)
XCFp1 gn fp cap_cmim w=26.44u l=26.44u
XCFp2 gn fp cap_cmim w=26.44u l=26.44u
XCFp3 gn fp cap_cmim w=26.44u l=26.44u
XCFp4 gn fp cap_cmim w=26.44u l=26.44u
XCFp5 gn fp cap_cmim w=26.44u l=26.44u
XCFp6 gn fp cap_cmim w=26.44u l=26.44u
XCFp7 gn fp cap_cmim w=26.44u l=26.44u
XCFp8 gn fp cap_cmim w=26.44u l=26.44u
XCFp9 gn fp cap_cmim w=26.44u l=26.44u
XCFp10 gn fp cap_cmim w=26.44u l=26.44u
XCFp11 gn fp cap_cmim w=26.44u l=26.44u
XCFn1 gp fn cap_cmim w=26.44u l=26.44u
XCFn2 gp fn cap_cmim w=26.44u l=26.44u
XCFn3 gp fn cap_cmim w=26.44u l=26.44u
XCFn4 gp fn cap_cmim w=26.44u l=26.44u
XCFn5 gp fn cap_cmim w=26.44u l=26.44u
XCFn6 gp fn cap_cmim w=26.44u l=26.44u
XCFn7 gp fn cap_cmim w=26.44u l=26.44u
XCFn8 gp fn cap_cmim w=26.44u l=26.44u
XCFn9 gp fn cap_cmim w=26.44u l=26.44u
XCFn10 gp fn cap_cmim w=26.44u l=26.44u
XCFn11 gp fn cap_cmim w=26.44u l=26.44u

* trim groups of 1, 2 and 4 units, each on a transmission gate at the virtual ground
* (48u a unit: 290 ohm at ss, -40 C, 1.08 V, a zero near 530 MHz); a keeper
* gate ties an unused group to the output so that no node floats
XCT0p1 u0p fp cap_cmim w=26.44u l=26.44u
XSN0p u0p t0 gn vss sg13_lv_nmos w=48u l=0.5u ng=6
XSP0p u0p t0b gn vdd sg13_lv_pmos w=48u l=0.5u ng=6
XKN0p u0p t0b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP0p u0p t0 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT0n1 u0n fn cap_cmim w=26.44u l=26.44u
XSN0n u0n t0 gp vss sg13_lv_nmos w=48u l=0.5u ng=6
XSP0n u0n t0b gp vdd sg13_lv_pmos w=48u l=0.5u ng=6
XKN0n u0n t0b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP0n u0n t0 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT1p1 u1p fp cap_cmim w=26.44u l=26.44u
XCT1p2 u1p fp cap_cmim w=26.44u l=26.44u
XSN1p u1p t1 gn vss sg13_lv_nmos w=96u l=0.5u ng=12
XSP1p u1p t1b gn vdd sg13_lv_pmos w=96u l=0.5u ng=12
XKN1p u1p t1b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP1p u1p t1 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT1n1 u1n fn cap_cmim w=26.44u l=26.44u
XCT1n2 u1n fn cap_cmim w=26.44u l=26.44u
XSN1n u1n t1 gp vss sg13_lv_nmos w=96u l=0.5u ng=12
XSP1n u1n t1b gp vdd sg13_lv_pmos w=96u l=0.5u ng=12
XKN1n u1n t1b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP1n u1n t1 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT2p1 u2p fp cap_cmim w=26.44u l=26.44u
XCT2p2 u2p fp cap_cmim w=26.44u l=26.44u
XCT2p3 u2p fp cap_cmim w=26.44u l=26.44u
XCT2p4 u2p fp cap_cmim w=26.44u l=26.44u
XSN2p u2p t2 gn vss sg13_lv_nmos w=192u l=0.5u ng=24
XSP2p u2p t2b gn vdd sg13_lv_pmos w=192u l=0.5u ng=24
XKN2p u2p t2b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP2p u2p t2 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT2n1 u2n fn cap_cmim w=26.44u l=26.44u
XCT2n2 u2n fn cap_cmim w=26.44u l=26.44u
XCT2n3 u2n fn cap_cmim w=26.44u l=26.44u
XCT2n4 u2n fn cap_cmim w=26.44u l=26.44u
XSN2n u2n t2 gp vss sg13_lv_nmos w=192u l=0.5u ng=24
XSP2n u2n t2b gp vdd sg13_lv_pmos w=192u l=0.5u ng=24
XKN2n u2n t2b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP2n u2n t2 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1

* trim-bit inverters
XIN0 t0b t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends qct_int1
