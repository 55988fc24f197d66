* qct_ota: two-stage fully differential Miller OTA, NMOS input pair with NMOS
* cascodes, PMOS common-source second stage, Miller capacitors with nulling
* resistors.
* Ports: ip in   inputs (common mode 0.6 V); op follows ip, on follows in
*        op on   outputs (common mode 0.6 V, set through cmc)
*        cmc     gate of the first-stage PMOS loads, driven by qct_cmfb from a PMOS
*                diode of their own size (12u/1u, 50 uA at balance): the output common
*                mode RISES as v(cmc) rises (lower cmc gives the loads more current,
*                lifts the first-stage outputs and so turns the second-stage PMOS down)
*        ib      10 uA sourced by qct_bias into this cell's NMOS diode (ib is its
*                drain and gate; about 0.39 V tt, 0.41 V ss -40 C)
*        vdd vss supply
* Currents at 10 uA in ib: tail 110 uA (2 x 50 uA pair + 10 uA of the cascode
* bias branch), second stage 2 x 250 uA, ib and MB1 10 uA each: 0.63 mA, 0.76 mW at
* 1.2 V (nominal ratios; the .op at tt, 1.2 V, 27 C is the measured figure).
* Every current is a finger ratio of MB0 at the same L (2u) and density, and the loads
* a ratio of qct_cmfb's diode, so that pair current = load current holds at every
* corner without the common-mode loop absorbing a spread.
* Sizes are read from tables/gmid_<dev>_<corner>.csv (tools/gmid.py); each comment
* names its entry as: gm/ID at L, VDS, corner: ID/W -> W.
.subckt qct_ota ip in op on cmc ib vdd vss
* --- bias ---------------------------------------------------------------------
* MB0: ib diode; gm/ID 10.4 at L=2u VDS 0.3 tt: ID/W 2.5 uA/um -> 4u at 10 uA (VGS 0.39
* tt); the tail and sinks mirror it with 4u/2u fingers (ratio = finger count). L=2u as
* the tail's, whose output resistance it sets (see MT)
XMB0 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
* cascode bias: MB1 (copy of MB0) pulls 10 uA from the PMOS diode MB2; MB3 (copy of
* MB2) feeds diode MB4 (1/5 of a cascode, same density), whose source sits RB above
* the tail node s. The cascodes then hold the pair's drains about 10 uA x RB
* (0.16 V tt) above s, tracking the input common mode; the 10 uA returns through the
* tail. MB3 does not hang on cmc: with it there, cmc at vdd (no common-mode drive)
* turned the cascodes off too, a second, dead operating point (seen at ss -40 C).
* MB2/MB3: gm/ID 11.0 at L=0.5u VDS 0.6 tt: ID/W 2.1 -> 4.8u (VSG 0.51 tt;
* gm/ID 11.5 would be ID/W 1.8 -> 5.5u)
XMB1 vbp ib vss vss sg13_lv_nmos w=4u l=2u ng=1
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=1
XMB3 vbc vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=1
XMB4 vbc vbc sb vss sg13_lv_nmos w=4u l=0.5u ng=1
* RB 16 kOhm: 256.9 ohm/um x 62u + 70 ohm (rppd, w=1u, kit model with heads)
XRB sb s vss rppd w=1u l=62u b=0
* --- first stage ----------------------------------------------------------------
* MT tail, 110 uA = 11 x MB0 (4u/2u fingers, gm/ID 10.4 at L=2u VDS 0.3 tt: ID/W 2.5).
* L=2u for a higher output resistance: the input common mode, coupled from the
* outputs through the integrating capacitors, modulates the tail current against the
* common-mode loop. (A 64u/2u tail on a 4u/1u diode was not a finger ratio: at
* ss -40 C it gave 78 uA against the loads' 72 uA, and qct_cmfb held the output common
* mode 46 mV above vcm with its pair split 36/18 uA.)
XMT s ib vss vss sg13_lv_nmos w=44u l=2u ng=11
* M1a/M1b input pair, 50 uA each: W L = 144 um2 (sigma(Vos) 0.33 mV per device,
* 3.9 mV/sqrt(144)); gm/ID 16.5 at L=2u VDS 0.3 tt: ID/W 0.69 -> 72u (gm 0.83 mS);
* L=2u for the lowest Vth on this kit (VGS 0.29 tt, 0.36 ss -40 C).
* Offset budget (per device, input-referred): pair 0.33 mV; loads 0.23 mV (Vth,
* scaled by gm(ML)/gm(M1) = 6.0/16.5) and 0.12 mV (their 2 nm L mismatch: 0.2 % of
* the current over gm/ID 16.5): OTA sigma 0.59 mV, 1.2 mV at the modulator input
* (doubled by Rin1 = Rd1) against the 1.5 mV design target
XM1a xa ip s vss sg13_lv_nmos w=72u l=2u ng=6
XM1b xb in s vss sg13_lv_nmos w=72u l=2u ng=6
* MCa/MCb NMOS cascodes, 50 uA: gm/ID 16 at L=0.5u VDS 0.3 tt: ID/W 2.6 -> 20u;
* they lift the first-stage gain from gm/gds 30 (L=2u NMOS) to the PMOS load's
XMCa o1a vbc xa vss sg13_lv_nmos w=20u l=0.5u ng=2
XMCb o1b vbc xb vss sg13_lv_nmos w=20u l=0.5u ng=2
* loads MLa/MLb, 50 uA, all on cmc: copies of the qct_cmfb diode (12u/1u, 6u
* fingers), which carries 50 uA at balance, so that the balance of the common-mode
* loop (pair current = loads) holds by ratios. gm/ID 6.0 at L=1u VDS 0.6 tt: ID/W 4.2
* -> 12u (VSG 0.67 tt, 0.71 ss -40 C; gm/gds 88). A low gm/ID for offset: the loads'
* mismatch reaches the input scaled by gm(ML)/gm(M1); L=1u halves the share of their
* L mismatch; W L = 12 um2, the gate area of the former 24u/0.5u loads, so that cmc
* carries no more capacitance
XMLa o1a cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=2
XMLb o1b cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=2
* --- second stage ---------------------------------------------------------------
* M2a/M2b PMOS common source, 250 uA: gm/ID 17 at L=0.25u VDS 0.6 tt: ID/W 1.17 ->
* 216u (gm 4.2 mS; VSG 0.44 V tt, 0.43 V ss 125 C). Its VSG is the headroom of the
* first stage: o1 = vdd - VSG(M2) must hold the pair's VDS (about 10 uA x RB) and the
* cascode's. At 72u (VSG 0.52 V at ss 125 C, 1.08 V) the cascodes sat at VDS 0.07 V
* and the DC gain fell to 47 dB there; 216u gives them 0.13 V and 60 dB
XM2a op o1a vdd vdd sg13_lv_pmos w=216u l=0.25u ng=24
XM2b on o1b vdd vdd sg13_lv_pmos w=216u l=0.25u ng=24
* M3a/M3b sinks, 250 uA = 25 x MB0 (4u/2u fingers; gm/ID 10.4 at L=2u VDS 0.6 tt:
* ID/W 2.5, gm/gds 40)
XM3a op ib vss vss sg13_lv_nmos w=100u l=2u ng=25
XM3b on ib vss vss sg13_lv_nmos w=100u l=2u ng=25
* --- compensation -----------------------------------------------------------------
* Cc 0.8 pF (cmim 23u x 23u: 1.5 fF/um2 x 529 um2 + 0.04 fF/um x 92 um = 0.797 pF):
* loop unity gain gm1 beta / (2 pi Cc) about 100 MHz at
* tt with the integrator's load; Rz 1.2 kOhm (256.9 ohm/um x 4.40u + 70 ohm): the
* zero 1/(2 pi Cc (Rz - 1/gm2)), about 200 MHz in the left half plane, sits near the
* output pole and adds phase at both loops' unity gain (600 ohm left the common-mode
* loop at 59 deg at ff -40 C with the 72u second stage)
XCca o1a za cap_cmim w=23u l=23u
XCcb o1b zb cap_cmim w=23u l=23u
XRza za op vss rppd w=1u l=4.40u b=0
XRzb zb on vss rppd w=1u l=4.40u b=0
.ends qct_ota
