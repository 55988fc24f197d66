* qct_cmfb: common-mode feedback for qct_ota, resistive sensing.
* Ports: sp sn   the integrator's outputs (sensed)
*        vcm     wanted output common mode (0.6 V reference)
*        cmc     to qct_ota's cmc (gate of its common-mode loads); cmc falls when
*                the sensed common mode rises, which lowers the OTA's output common
*                mode: negative feedback
*        ib      10 uA sourced by qct_bias into this cell's NMOS diode
*        vdd vss supply
* Error amplifier: NMOS pair, MC1 on the sensed common mode vs, MC2 on vcm, PMOS
* diode loads; cmc is the diode on the sensed side (MD1, 12u/1u at 50 uA), the size
* of each OTA load, so at balance the loads carry 50 uA each. The loop's
* transconductance (OTA load current per volt of output common mode) is gm(MC1)/2
* times the sensing divider, about 0.3 mS: it has to dominate the positive path
* through the integrating capacitors, the OTA input common mode and its tail's output
* resistance. The common-mode loop's second pole is MD1's gm over cmc's capacitance
* (MD1 and both loads): MD1 at 50 uA (not a half-size diode at 25 uA) puts it higher.
* 110 uA in all (0.13 mW at 1.2 V).
.subckt qct_cmfb sp sn vcm cmc ib vdd vss
* sensing: 60 kOhm a side (4 x 15 kOhm rppd, 256.9 ohm/um x 58.1u + 70 ohm, w=1u):
* 120 kOhm differential across the outputs, against 22 kOhm of the next stage
XRS1 sp rs1 vss rppd w=1u l=58.1u b=0
XRS2 rs1 rs2 vss rppd w=1u l=58.1u b=0
XRS3 rs2 rs3 vss rppd w=1u l=58.1u b=0
XRS4 rs3 vs vss rppd w=1u l=58.1u b=0
XRS5 sn rs5 vss rppd w=1u l=58.1u b=0
XRS6 rs5 rs6 vss rppd w=1u l=58.1u b=0
XRS7 rs6 rs7 vss rppd w=1u l=58.1u b=0
XRS8 rs7 vs vss rppd w=1u l=58.1u b=0
* bypass 160 fF (cmim 10.3u x 10.3u: 1.5 fF/um2 x 106 um2 + 0.04 fF/um x 41 um = 161 fF)
* across each half of the sensing: vs sees the
* resistive divide (1) at low frequencies and the capacitive one, 320 fF against
* about 60 fF of MC1's gate and the resistors, near 0.85 at high frequencies; the
* zero 1/(2 pi 30k 320f) and pole 1/(2 pi 30k 380f) sit near 16 and 14 MHz, well
* under the loop's unity gain (22..55 MHz), and their step is small. (54 fF put the
* pair at 1/(2 pi 30k 108f) = 49 MHz and 30 MHz with a divide of 0.62: 14 deg of lag
* near the unity gain, tt.)
XCS1 sp vs cap_cmim w=10.3u l=10.3u
XCS2 sn vs cap_cmim w=10.3u l=10.3u
* ib diode: gm/ID 13.3 at L=1u VDS 0.3 tt: ID/W 2.5 uA/um -> 4u (VGS 0.35 tt), the
* density of the tail's fingers
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1
* tail 100 uA = 10 x MB0 (4u/1u fingers; gm/ID 13.3 at L=1u VDS 0.3 tt: ID/W 2.5);
* VDS 0.21 V tt, 0.17 V ss -40 C under the pair's sources
XMT sc ib vss vss sg13_lv_nmos w=40u l=1u ng=10
* pair, 50 uA each: gm/ID 13.8 at L=0.5u VDS 0.3 tt: ID/W 4.2 -> 12u (VGS 0.37 tt),
* wide for a low VGS, so that the tail keeps 0.17 V at ss -40 C 1.08 V (6u: 0.16 V);
* there the tail still gives 54 uA, 84 % of 10 x MB0 (its VDS is under MB0's 0.40 V),
* and the pair splits 30/24 uA to feed the loads
XMC1 cmc vs sc vss sg13_lv_nmos w=12u l=0.5u ng=2
XMC2 cd vcm sc vss sg13_lv_nmos w=12u l=0.5u ng=2
* diode loads: 50 uA, the OTA loads' size and entry: gm/ID 6.0 at L=1u VDS 0.6 tt:
* ID/W 4.2 -> 12u (6u fingers)
XMD1 cmc cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=2
XMD2 cd cd vdd vdd sg13_lv_pmos w=12u l=1u ng=2
.ends qct_cmfb
