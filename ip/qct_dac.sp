* qct_dac: NRZ DAC slice. d high: vp = vrefp, vn = vrefn; d low: the reverse.
* Ports: d db (the flip-flop's q and qb), vrefp vrefn (0.85 / 0.35 V references),
*        vp vn (into the DAC resistors, 20..39 kOhm to about 0.6 V), vdd, vss.
* Drivers: dd = d and ddb = db through two inverters each (equal paths, so vp
* and vn switch together). Each switch is a transmission gate weighted to the
* device that conducts at its reference: at 0.85 V only the PMOS has overdrive,
* at 0.35 V only the NMOS (longer L: lower Vth on this kit, so less Ron per square).
* Ron <= 200 ohm (1 % of 20 kOhm) at ss, -40 C, 1.08 V. Measured (ngspice .tran,
* 10 uA probe, schematic): vrefp switch 102 / 123 / 122 / 81 ohm and vrefn switch
* 63 / 85 / 128 / 38 ohm at tt / ss_cold / ss_hot / ff_cold; mean at tt 82 ohm.
* NMOS L: at ss -40 C, 0.35 V, vgs 0.73 V, a 10u device reads 300 ohm at L 0.13u,
* 230 at 0.3u, 290 at 0.5u, 474 at 1u: L 0.3u is the least Ron for its area.
.subckt qct_dac d db vrefp vrefn vp vn vdd vss
* drivers: first stage n 0.5u / p 1u (light load on the flip-flop), second
* n 4u / p 8u, fan-out about 8 into the switches' gates (about 200 fF a net:
* 118 / 114 ps tt, 180 / 173 ps ss_cold at 200 fF, tables/delay_inv_*.csv; equal
* rise and fall at p = 2 n)
XD1N da d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD1P da d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD2N dd da vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XD2P dd da vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XE1N ea db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XE1P ea db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XE2N ddb ea vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XE2P ddb ea vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
* vrefp switches (on: PMOS gate low): PMOS 40u/0.13u is about 130 ohm at
* ss -40 C (vsg 0.85 V); NMOS 2u/0.3u completes the gate at high supply
XSPP vrefp ddb vp vdd sg13_lv_pmos w=120u l=0.13u ng=24
XSPN vrefp dd vp vss sg13_lv_nmos w=6u l=0.3u ng=1
XSNP vrefp dd vn vdd sg13_lv_pmos w=120u l=0.13u ng=24
XSNN vrefp ddb vn vss sg13_lv_nmos w=6u l=0.3u ng=1
* vrefn switches: NMOS 28u/0.3u: 20u measured 125 ohm at ss -40 C and 185 ohm
* at ss 125 C (vgs 0.73 V), too near 200; 28u leaves margin at both;
* PMOS 4u/0.13u completes the gate
XRPN vrefn ddb vp vss sg13_lv_nmos w=84u l=0.3u ng=12
XRPP vrefn dd vp vdd sg13_lv_pmos w=12u l=0.13u ng=3
XRNN vrefn dd vn vss sg13_lv_nmos w=84u l=0.3u ng=12
XRNP vrefn ddb vn vdd sg13_lv_pmos w=12u l=0.13u ng=3
.ends qct_dac
