* qct_int1: first integrator, inverting active-RC, differential.
*   x = v(fp)-v(fn), u = v(ip)-v(in), w = v(vp)-v(vn) of its DAC slice:
*   dx/dt = -(u - w)/(Rin1 C1), Rin1 = Rd1 + DAC Ron = 20.08 kOhm per side, C1 4.46 pF nominal
*   per side (a1 = T/(Rin1 C1) = 0.28), trimmed by t0 (LSB) t1 t2: C1 = 4.46 pF (0.80 + code/15).
* Ports: ip in (modulator input), d db (bit and its inverse for the DAC), vrefp vrefn vcm
*   (references), t0 t1 t2 (static trim code, high = unit on), op on (OTA outputs),
*   fp fn (feedback, sensing and load side; the top level joins op-fp and on-fn by a wire),
*   ib1 (10 uA into the OTA), ib2 (10 uA into the CMFB), vdd vss.
* ip enters the OTA's inverting input gn, the DAC's vp the non-inverting gp, so the DAC
* subtracts from the input. No switch in series with Rin1 (an always-on switch there would
* add input-dependent resistance outside the loop).
* The DAC slice's switch Ron (<= 1 % of Rd) is in series with Rd only, so Rin is lengthened
* by the nominal Ron instead of an always-on switch. Ron of qct_dac at tt, 27 C, 1.2 V, each
* output into 20 kOhm at 0.6 V (.op): 102 ohm through the vrefp switch, 63 ohm through the
* vrefn switch; each arm alternates between the two, so the DAC's differential current is
* 0.25 V x (1/(Rd + 102) + 1/(Rd + 63)) = 0.5 V/(Rd + 82): the arm's Ron is 82 ohm.
.subckt qct_int1 ip in d db vrefp vrefn vcm t0 t1 t2 op on fp fn ib1 ib2 vdd vss
* OTA: gp/gn are its inputs (virtual grounds); it drives op/on only
xota gp gn op on cmc ib1 vdd vss qct_ota
xcmfb fp fn vcm cmc ib2 vdd vss qct_cmfb
* DAC slice: d high gives vp = vrefp, vn = vrefn
xdac d db vrefp vrefn vp vn vdd vss qct_dac
* Rin1 = 20.08 kOhm a side (Rd1 + 82 ohm): 4 segments of 5020.5 ohm (256.9 ohm/um x 19.27u
* + 70 ohm), interleavable with Rd1
XRIp1 ip rip1 vss rppd w=1u l=19.27u b=0
XRIp2 rip1 rip2 vss rppd w=1u l=19.27u b=0
XRIp3 rip2 rip3 vss rppd w=1u l=19.27u b=0
XRIp4 rip3 gn vss rppd w=1u l=19.27u b=0
XRIn1 in rin1 vss rppd w=1u l=19.27u b=0
XRIn2 rin1 rin2 vss rppd w=1u l=19.27u b=0
XRIn3 rin2 rin3 vss rppd w=1u l=19.27u b=0
XRIn4 rin3 gp vss rppd w=1u l=19.27u b=0
* Rd1 = 20.0 kOhm a side: 4 segments of 5000 ohm (256.9 ohm/um x 19.19u + 70 ohm); + DAC Ron = Rin1
XRDp1 vp rdp1 vss rppd w=1u l=19.19u b=0
XRDp2 rdp1 rdp2 vss rppd w=1u l=19.19u b=0
XRDp3 rdp2 rdp3 vss rppd w=1u l=19.19u b=0
XRDp4 rdp3 gp vss rppd w=1u l=19.19u b=0
XRDn1 vn rdn1 vss rppd w=1u l=19.19u b=0
XRDn2 rdn1 rdn2 vss rppd w=1u l=19.19u b=0
XRDn3 rdn2 rdn3 vss rppd w=1u l=19.19u b=0
XRDn4 rdn3 gn vss rppd w=1u l=19.19u b=0
* capacitor bank, C = Cnom (0.80 + code/15), Cnom 4.46 pF, unit Cu = Cnom/15 =
* 297.3 fF: cmim 14.03u x 14.03u (1.5 fF/um2 x area + 0.04 fF/um x perimeter).
* Top plate (PLUS) on the OTA input side, bottom plate on the output fp/fn.
* fixed part: 12 units a side (0.80 Cnom)
XCFp1 gn fp cap_cmim w=14.03u l=14.03u
XCFp2 gn fp cap_cmim w=14.03u l=14.03u
XCFp3 gn fp cap_cmim w=14.03u l=14.03u
XCFp4 gn fp cap_cmim w=14.03u l=14.03u
XCFp5 gn fp cap_cmim w=14.03u l=14.03u
XCFp6 gn fp cap_cmim w=14.03u l=14.03u
XCFp7 gn fp cap_cmim w=14.03u l=14.03u
XCFp8 gn fp cap_cmim w=14.03u l=14.03u
XCFp9 gn fp cap_cmim w=14.03u l=14.03u
XCFp10 gn fp cap_cmim w=14.03u l=14.03u
XCFp11 gn fp cap_cmim w=14.03u l=14.03u
XCFp12 gn fp cap_cmim w=14.03u l=14.03u
XCFn1 gp fn cap_cmim w=14.03u l=14.03u
XCFn2 gp fn cap_cmim w=14.03u l=14.03u
XCFn3 gp fn cap_cmim w=14.03u l=14.03u
XCFn4 gp fn cap_cmim w=14.03u l=14.03u
XCFn5 gp fn cap_cmim w=14.03u l=14.03u
XCFn6 gp fn cap_cmim w=14.03u l=14.03u
XCFn7 gp fn cap_cmim w=14.03u l=14.03u
XCFn8 gp fn cap_cmim w=14.03u l=14.03u
XCFn9 gp fn cap_cmim w=14.03u l=14.03u
XCFn10 gp fn cap_cmim w=14.03u l=14.03u
XCFn11 gp fn cap_cmim w=14.03u l=14.03u
XCFn12 gp fn cap_cmim w=14.03u l=14.03u
* trim units: t0 1 unit, t1 2, t2 4; each group switched at the 0.6 V input node
* by a transmission gate, L=0.5u; a small gate (XK*, 1u/0.5u) shorts an unused group's
* capacitors onto fp/fn, so that no node floats and an unused group loads nothing
* (int1: W 16u a unit, Ron 1.0 kOhm at ss -40 C 1.08 V from a 10u TG's 1.6 kOhm: zero 1/(2 pi Ron Cu) 530 MHz >= 5 GBW)
XCT0p1 u0p fp cap_cmim w=14.03u l=14.03u
XSN0p u0p t0 gn vss sg13_lv_nmos w=16u l=0.5u ng=2
XSP0p u0p t0b gn vdd sg13_lv_pmos w=16u l=0.5u ng=2
XKN0p u0p t0b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP0p u0p t0 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT0n1 u0n fn cap_cmim w=14.03u l=14.03u
XSN0n u0n t0 gp vss sg13_lv_nmos w=16u l=0.5u ng=2
XSP0n u0n t0b gp vdd sg13_lv_pmos w=16u l=0.5u ng=2
XKN0n u0n t0b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP0n u0n t0 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT1p1 u1p fp cap_cmim w=14.03u l=14.03u
XCT1p2 u1p fp cap_cmim w=14.03u l=14.03u
XSN1p u1p t1 gn vss sg13_lv_nmos w=32u l=0.5u ng=4
XSP1p u1p t1b gn vdd sg13_lv_pmos w=32u l=0.5u ng=4
XKN1p u1p t1b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP1p u1p t1 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT1n1 u1n fn cap_cmim w=14.03u l=14.03u
XCT1n2 u1n fn cap_cmim w=14.03u l=14.03u
XSN1n u1n t1 gp vss sg13_lv_nmos w=32u l=0.5u ng=4
XSP1n u1n t1b gp vdd sg13_lv_pmos w=32u l=0.5u ng=4
XKN1n u1n t1b fn vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP1n u1n t1 fn vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT2p1 u2p fp cap_cmim w=14.03u l=14.03u
XCT2p2 u2p fp cap_cmim w=14.03u l=14.03u
XCT2p3 u2p fp cap_cmim w=14.03u l=14.03u
XCT2p4 u2p fp cap_cmim w=14.03u l=14.03u
XSN2p u2p t2 gn vss sg13_lv_nmos w=64u l=0.5u ng=8
XSP2p u2p t2b gn vdd sg13_lv_pmos w=64u l=0.5u ng=8
XKN2p u2p t2b fp vss sg13_lv_nmos w=1u l=0.5u ng=1
XKP2p u2p t2 fp vdd sg13_lv_pmos w=1u l=0.5u ng=1
XCT2n1 u2n fn cap_cmim w=14.03u l=14.03u
XCT2n2 u2n fn cap_cmim w=14.03u l=14.03u
XCT2n3 u2n fn cap_cmim w=14.03u l=14.03u
XCT2n4 u2n fn cap_cmim w=14.03u l=14.03u
XSN2n u2n t2 gp vss sg13_lv_nmos w=64u l=0.5u ng=8
XSP2n u2n t2b gp vdd sg13_lv_pmos w=64u l=0.5u ng=8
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
.ends qct_int1
