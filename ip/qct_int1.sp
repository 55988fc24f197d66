* qct_int1: first integrator, inverting active-RC, with its DAC slice, C1 trim bank
* and the resonator's Rg from the second integrator's outputs (x2p, x2n)
.subckt qct_int1 ip in d db vrefp vrefn vcm t0 t1 t2 mode x2p x2n op on fp fn ib1 ib2 vdd vss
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

* Rg, the resonator: x2 back into the virtual grounds, x2p to gp as Rd1's vp
* arm and x2n to gn, so that x2 subtracts like the DAC:
*   dx1/dt = -(u - v)/(Rin1 C1) + x2/(Rg C1),  g = (2 pi f0 T)^2 = 8.0e-4
* Rg = 1.117 Mohm a side (200 Rin1, Rg C1 = 17.8 us at C1 = 15.9 pF, f0 =
* 180.4 kHz with R21 C2 = 43.8 ns): 32 segments of 34.87 kohm at tt (0.5u wide,
* the rule's least, 508.6 ohm/um + 140 ohm of heads), rppd like Rin1, so that
* f0 follows the C1 and C2 trim. One long rppd rather than a T-network: the
* mode switch's resistance then counts once, not ten times
XRGp1 x2p rgp1 vss rppd w=0.5u l=68.4u b=0
XRGp2 rgp1 rgp2 vss rppd w=0.5u l=68.4u b=0
XRGp3 rgp2 rgp3 vss rppd w=0.5u l=68.4u b=0
XRGp4 rgp3 rgp4 vss rppd w=0.5u l=68.4u b=0
XRGp5 rgp4 rgp5 vss rppd w=0.5u l=68.4u b=0
XRGp6 rgp5 rgp6 vss rppd w=0.5u l=68.4u b=0
XRGp7 rgp6 rgp7 vss rppd w=0.5u l=68.4u b=0
XRGp8 rgp7 rgp8 vss rppd w=0.5u l=68.4u b=0
XRGp9 rgp8 rgp9 vss rppd w=0.5u l=68.4u b=0
XRGp10 rgp9 rgp10 vss rppd w=0.5u l=68.4u b=0
XRGp11 rgp10 rgp11 vss rppd w=0.5u l=68.4u b=0
XRGp12 rgp11 rgp12 vss rppd w=0.5u l=68.4u b=0
XRGp13 rgp12 rgp13 vss rppd w=0.5u l=68.4u b=0
XRGp14 rgp13 rgp14 vss rppd w=0.5u l=68.4u b=0
XRGp15 rgp14 rgp15 vss rppd w=0.5u l=68.4u b=0
XRGp16 rgp15 rgp16 vss rppd w=0.5u l=68.4u b=0
XRGp17 rgp16 rgp17 vss rppd w=0.5u l=68.4u b=0
XRGp18 rgp17 rgp18 vss rppd w=0.5u l=68.4u b=0
XRGp19 rgp18 rgp19 vss rppd w=0.5u l=68.4u b=0
XRGp20 rgp19 rgp20 vss rppd w=0.5u l=68.4u b=0
XRGp21 rgp20 rgp21 vss rppd w=0.5u l=68.4u b=0
XRGp22 rgp21 rgp22 vss rppd w=0.5u l=68.4u b=0
XRGp23 rgp22 rgp23 vss rppd w=0.5u l=68.4u b=0
XRGp24 rgp23 rgp24 vss rppd w=0.5u l=68.4u b=0
XRGp25 rgp24 rgp25 vss rppd w=0.5u l=68.4u b=0
XRGp26 rgp25 rgp26 vss rppd w=0.5u l=68.4u b=0
XRGp27 rgp26 rgp27 vss rppd w=0.5u l=68.4u b=0
XRGp28 rgp27 rgp28 vss rppd w=0.5u l=68.4u b=0
XRGp29 rgp28 rgp29 vss rppd w=0.5u l=68.4u b=0
XRGp30 rgp29 rgp30 vss rppd w=0.5u l=68.4u b=0
XRGp31 rgp30 rgp31 vss rppd w=0.5u l=68.4u b=0
XRGp32 rgp31 rgp vss rppd w=0.5u l=68.4u b=0
XRGn1 x2n rgn1 vss rppd w=0.5u l=68.4u b=0
XRGn2 rgn1 rgn2 vss rppd w=0.5u l=68.4u b=0
XRGn3 rgn2 rgn3 vss rppd w=0.5u l=68.4u b=0
XRGn4 rgn3 rgn4 vss rppd w=0.5u l=68.4u b=0
XRGn5 rgn4 rgn5 vss rppd w=0.5u l=68.4u b=0
XRGn6 rgn5 rgn6 vss rppd w=0.5u l=68.4u b=0
XRGn7 rgn6 rgn7 vss rppd w=0.5u l=68.4u b=0
XRGn8 rgn7 rgn8 vss rppd w=0.5u l=68.4u b=0
XRGn9 rgn8 rgn9 vss rppd w=0.5u l=68.4u b=0
XRGn10 rgn9 rgn10 vss rppd w=0.5u l=68.4u b=0
XRGn11 rgn10 rgn11 vss rppd w=0.5u l=68.4u b=0
XRGn12 rgn11 rgn12 vss rppd w=0.5u l=68.4u b=0
XRGn13 rgn12 rgn13 vss rppd w=0.5u l=68.4u b=0
XRGn14 rgn13 rgn14 vss rppd w=0.5u l=68.4u b=0
XRGn15 rgn14 rgn15 vss rppd w=0.5u l=68.4u b=0
XRGn16 rgn15 rgn16 vss rppd w=0.5u l=68.4u b=0
XRGn17 rgn16 rgn17 vss rppd w=0.5u l=68.4u b=0
XRGn18 rgn17 rgn18 vss rppd w=0.5u l=68.4u b=0
XRGn19 rgn18 rgn19 vss rppd w=0.5u l=68.4u b=0
XRGn20 rgn19 rgn20 vss rppd w=0.5u l=68.4u b=0
XRGn21 rgn20 rgn21 vss rppd w=0.5u l=68.4u b=0
XRGn22 rgn21 rgn22 vss rppd w=0.5u l=68.4u b=0
XRGn23 rgn22 rgn23 vss rppd w=0.5u l=68.4u b=0
XRGn24 rgn23 rgn24 vss rppd w=0.5u l=68.4u b=0
XRGn25 rgn24 rgn25 vss rppd w=0.5u l=68.4u b=0
XRGn26 rgn25 rgn26 vss rppd w=0.5u l=68.4u b=0
XRGn27 rgn26 rgn27 vss rppd w=0.5u l=68.4u b=0
XRGn28 rgn27 rgn28 vss rppd w=0.5u l=68.4u b=0
XRGn29 rgn28 rgn29 vss rppd w=0.5u l=68.4u b=0
XRGn30 rgn29 rgn30 vss rppd w=0.5u l=68.4u b=0
XRGn31 rgn30 rgn31 vss rppd w=0.5u l=68.4u b=0
XRGn32 rgn31 rgn vss rppd w=0.5u l=68.4u b=0
* mode switch at the virtual-ground end, where the node sits at vcm and Ron
* holds still whatever x2 does (at the x2 end it would swing with x2 and fold
* x2's shaped noise into the band): 4u/0.5u a device, 1.3 kohm at tt and 4.5
* kohm at ss, -40 C, 1.08 V, 0.1 to 0.4 % of Rg. mode high: resonator on
XSGNp rgp mode gp vss sg13_lv_nmos w=4u l=0.5u ng=1
XSGPp rgp modeb gp vdd sg13_lv_pmos w=4u l=0.5u ng=1
XSGNn rgn mode gn vss sg13_lv_nmos w=4u l=0.5u ng=1
XSGPn rgn modeb gn vdd sg13_lv_pmos w=4u l=0.5u ng=1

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
* mode inverter, as the trim bits'
XINM modeb mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIPM modeb mode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends qct_int1
