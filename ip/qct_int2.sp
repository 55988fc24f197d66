* qct_int2: second integrator, inverting active-RC, differential, same structure as qct_int1.
*   x2 = v(fp)-v(fn), u = v(ip)-v(in) (= x1), w = v(vp)-v(vn) of its DAC slice:
*   dx2/dt = -(u/R21 - w/Rd2)/C2, R21 = 21.9 kOhm, Rd2 = 36.67 kOhm (with the DAC Ron) per side,
*   C2 1.904 pF nominal per side, trimmed by t0 (LSB) t1 t2: C2 = 1.904 pF (0.80 + code/15).
*   Cnom is 2.0 pF (R21 C2 = T/c1) less the 5.0 % that OTA2's finite unity-gain frequency
*   adds to the integrator's effective R21 C2 (make trim at tt, 27 C, 1.2 V: +5.0 % at code 3
*   with 2.0 pF), so that code 3 is nominal at tt and the bank reaches ss/wcs and ff/bcs.
*   The top level feeds d with the inverted bit. Rd2 comes from the fit of the per-path
*   pulse responses simulated on transistors at tt (make fit; doc/loop.md), which absorbs
*   the OTAs' lag (the ideal-loop scaling alone gave 39.1 kOhm); two equal segments.
* Ports: as qct_int1 (ip in are the first integrator's outputs).
* The DAC slice's switch Ron is part of Rd2: 82 ohm nominal (qct_dac at tt, 27 C: 102 ohm
* through the vrefp switch, 63 ohm through the vrefn switch; see qct_int1).
.subckt qct_int2 ip in d db vrefp vrefn vcm t0 t1 t2 op on fp fn ib1 ib2 vdd vss
* OTA: gp/gn are its inputs (virtual grounds); it drives op/on only
xota gp gn op on cmc ib1 vdd vss qct_ota
xcmfb fp fn vcm cmc ib2 vdd vss qct_cmfb
* DAC slice: d high gives vp = vrefp, vn = vrefn
xdac d db vrefp vrefn vp vn vdd vss qct_dac
* R21 = 21.9 kOhm a side: 4 segments of 5475 ohm (256.9 ohm/um x 21.04u + 70 ohm)
XRIp1 ip rip1 vss rppd w=1u l=21.04u b=0
XRIp2 rip1 rip2 vss rppd w=1u l=21.04u b=0
XRIp3 rip2 rip3 vss rppd w=1u l=21.04u b=0
XRIp4 rip3 gn vss rppd w=1u l=21.04u b=0
XRIn1 in rin1 vss rppd w=1u l=21.04u b=0
XRIn2 rin1 rin2 vss rppd w=1u l=21.04u b=0
XRIn3 rin2 rin3 vss rppd w=1u l=21.04u b=0
XRIn4 rin3 gp vss rppd w=1u l=21.04u b=0
* Rd2 resistor = 36.59 kOhm: 2 segments of 18294 ohm (256.9 ohm/um x 70.94u + 70 ohm); with
* the DAC's 82 ohm Ron the arm is the fitted 36.67 kOhm
XRDp1 vp rdp1 vss rppd w=1u l=64.88u b=0
XRDp2 rdp1 gp vss rppd w=1u l=64.88u b=0
XRDn1 vn rdn1 vss rppd w=1u l=64.88u b=0
XRDn2 rdn1 gn vss rppd w=1u l=64.88u b=0
* capacitor bank, C = Cnom (0.80 + code/15), Cnom 1.904 pF, unit Cu = Cnom/15 =
* 126.96 fF: cmim 9.147u x 9.147u (1.5 fF/um2 x area + 0.04 fF/um x perimeter).
* Top plate (PLUS) on the OTA input side, bottom plate on the output fp/fn.
* fixed part: 12 units a side (0.80 Cnom)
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
* trim units: t0 1 unit, t1 2, t2 4; each group switched at the 0.6 V input node
* by a transmission gate, L=0.5u; a small gate (XK*, 1u/0.5u) shorts an unused group's
* capacitors onto fp/fn, so that no node floats and an unused group loads nothing
* (int2: W 8u a unit, Ron 2 kOhm at ss -40 C 1.08 V: zero 1/(2 pi Ron Cu) 630 MHz >= 5 GBW)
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
* trim-bit inverters (static, speed irrelevant): n 1u / p 2u, L=0.13u, the delay
* table's 1u/2u row
XIN0 t0b t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* estimated wire loads (ideal, parent only): about 0.15 fF/um of metal2/3 over
* substrate times the net lengths of a compact floorplan (inputs 30 um, outputs
* 70 um to bank, sensing and the next block, DAC outputs 30 um, cmc 30 um)
cwgp gp vss 5f
cwgn gn vss 5f
cwfp fp vss 10f
cwfn fn vss 10f
cwvp vp vss 5f
cwvn vn vss 5f
cwcmc cmc vss 5f
.ends qct_int2
