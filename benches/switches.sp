quillct switches: on-resistance of the DAC and trim switches (make switches)
* Outside CI, at ss, -40 C, 1.08 V, the corner with least overdrive.
* Each switch is probed with a 10 mV drop held across it by the bench
* (Ron = 10 mV / I) while its signal side sweeps 0.3 .. 0.9 V.
*  - qct_dac itself, d high: vrefp to vp (PMOS-weighted gate, used at 0.85 V)
*    and, d low, vrefn to vp (NMOS-weighted gate, used at 0.35 V);
*  - an always-on switch in series with Rin1 (the first cut's DAC devices,
*    40u/0.13u and 28u/0.3u, gates tied on), over the input's range at -6 dBFS,
*    0.475 .. 0.725 V per side: not in the design, measured to show why;
*  - one unit of a qct_int1 trim transmission gate (48u/0.5u each side) at 0.6 V;
*  - qct_int1's resonator mode switch (4u/0.5u each side) at the virtual ground's
*    0.6 V, where it sits, and over x2's 0.4 .. 0.8 V, where it would sit at Rg's
*    other end.
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.temp -40
.include ip/qct_dac.sp
Vdd vdd 0 {vdd}
Vs sig 0 0.6
* DAC slice with d high: the vrefp switch joins vrefp (= sig) to vp
Vd1 d1 0 {vdd}
Vdb1 db1 0 0
Bp1 vp1x 0 V = v(sig) - 0.01
Vp1 vp1x vp1 0
Bn1 vn1x 0 V = 0.35
Vn1 vn1x vn1 0
xdac1 d1 db1 sig vn1x vp1 vn1 vdd 0 qct_dac
* DAC slice with d low: the vrefn switch joins vrefn (= sig) to vp
Vd2 d2 0 0
Vdb2 db2 0 {vdd}
Bp2 vp2x 0 V = v(sig) - 0.01
Vp2 vp2x vp2 0
Bn2 vn2x 0 V = 0.85
Vn2 vn2x vn2 0
xdac2 d2 db2 vn2x sig vp2 vn2 vdd 0 qct_dac
* always-on replica: the DAC's PMOS 40u/0.13u and NMOS 28u/0.3u, gates on
Ba vax 0 V = v(sig) - 0.01
Va vax va 0
XAP sig 0 va vdd sg13_lv_pmos w=40u l=0.13u ng=8
XAN sig vdd va 0 sg13_lv_nmos w=28u l=0.3u ng=4
* trim transmission gate of qct_int1, on
Bt vtx 0 V = v(sig) - 0.01
Vt vtx vt 0
XTN sig vdd vt 0 sg13_lv_nmos w=48u l=0.5u ng=6
XTP sig 0 vt vdd sg13_lv_pmos w=48u l=0.5u ng=6
* resonator mode switch of qct_int1, on
Bg vgx 0 V = v(sig) - 0.01
Vg vgx vg 0
XGN sig vdd vg 0 sg13_lv_nmos w=4u l=0.5u ng=1
XGP sig 0 vg vdd sg13_lv_pmos w=4u l=0.5u ng=1
.control
dc Vs 0.3 0.9 0.005
let r_dacp = 0.01/abs(i(vp1))
let r_dacn = 0.01/abs(i(vp2))
let r_on = 0.01/abs(i(va))
let r_trim = 0.01/abs(i(vt))
let r_mode = 0.01/abs(i(vg))
meas dc ron_dac_vrefp find r_dacp at=0.85
meas dc ron_dac_vrefn find r_dacn at=0.35
meas dc ron_trim_06 find r_trim at=0.6
meas dc ron_mode_06 find r_mode at=0.6
meas dc ron_mode_max max r_mode from=0.4 to=0.8
meas dc ron_mode_min min r_mode from=0.4 to=0.8
meas dc ron_series_max max r_on from=0.475 to=0.725
meas dc ron_series_min min r_on from=0.475 to=0.725
let dron = ron_series_max - ron_series_min
echo "ron_series_change = $&dron"
.endc
.end
