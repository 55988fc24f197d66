quillct offset_int1: drawn first integrator alone, input offset referred to the modulator input
* The measurement is the one of benches/offset.sp: the DAC bit d toggles at 40 MHz (50 %
* duty, 100 ps edges) through 50 ohm, so the DAC averages to zero; two transients with
* differential inputs of -5 mV and +5 mV measure the mean slope of x1 = v(fp)-v(fn) over
* 10 clock periods after 3.6 periods of settling, from x1 = 0 (.ic), and the input that
* nulls the slope is interpolated:
*   offset_mv = abs(u1 - s1 (u2 - u1)/(s2 - s1)) in mV (untrimmed, code 3).
* qct_bias is not part of this configuration, so ib1 and ib2 are fed from vdd through
* rppd (w 1u, 256.9 ohm/um x l + 70 ohm): 82 kOhm into the OTA's 4u/2u diode and
* 93 kOhm into the CMFB's 16u/2u diode, about 10 uA each at tt. The bias then follows
* the supply and the rppd corner instead of qct_bias's constant gm.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param uin=-0.005
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ip/qct_ota1.sp
.include ip/qct_cmfb1.sp
.include ip/qct_dac.sp
.include ip/qct_int1.sp
Vdd vdd 0 {vdd}
Vrp nrp 0 {vrefp}
Rrp nrp vrefp 50
Vrn nrn 0 {vrefn}
Rrn nrn vrefn 50
Vcm ncm 0 {vcm}
Rcm ncm vcm 50
Vip nip 0 {vcm + uin/2}
Rip nip ip 50
Vin nin 0 {vcm - uin/2}
Rin nin in 50
* bias feeds, each through a 0 V source that reads its current
XRB1 vdd nb1 0 rppd w=1u l=318.9u b=0
Vb1 nb1 ib1 0
XRB2 vdd nb2 0 rppd w=1u l=361.7u b=0
Vb2 nb2 ib2 0
* DAC bit at 40 MHz and its inverse; the first edge a quarter period after the start
Vd nd 0 PULSE(0 {vdd} 6.2n 100p 100p 12.4n 25n)
Rd nd d 50
Vdb ndb 0 PULSE({vdd} 0 6.2n 100p 100p 12.4n 25n)
Rdb ndb db 50
* trim code 3 (nominal): t0 t1 high, t2 low
Vt0 nt0 0 {vdd}
Rt0 nt0 t0 50
Vt1 nt1 0 {vdd}
Rt1 nt1 t1 50
Vt2 nt2 0 0
Rt2 nt2 t2 50
* the resonator on (mode high), its Rg ends at vcm, where x2 sits at rest
Vmode nmode 0 {vdd}
Rmode nmode mode 50
xi1 ip in d db vrefp vrefn vcm t0 t1 t2 mode vcm vcm fp fn fp fn ib1 ib2 vdd 0 qct_int1
* the next stage's load: int2's input resistors to a virtual ground at vcm (R21)
Rl1 fp vcm 21.9k
Rl2 fn vcm 21.9k
* outputs and the OTA's inputs start at vcm, so that C1 holds no charge
.ic v(fp)={vcm} v(fn)={vcm} v(xi1.gp)={vcm} v(xi1.gn)={vcm}
.options method=gear reltol=1e-4
.save v(fp) v(fn) i(Vb1) i(Vb2)
.control
let sl = vector(2)
let uu = vector(2)
let uu[0] = -0.005
let uu[1] = 0.005
let k = 0
foreach u -0.005 0.005
  alterparam uin = $u
  reset
  tran 20p 340n 0 100p
  let x = v(fp) - v(fn)
  meas tran xa find x at=90n
  meas tran xb find x at=340n
  meas tran xm avg x from=90n to=340n
  meas tran ib1_ua avg i(Vb1) from=90n to=340n
  meas tran ib2_ua avg i(Vb2) from=90n to=340n
  echo "input $u V: mean x1 $&xm V, bias $&ib1_ua A and $&ib2_ua A"
  let sl[k] = (xb - xa)/250e-9
  let k = k + 1
end
let s1 = sl[0]
let s2 = sl[1]
echo "slopes: $&s1 V/s at -5 mV, $&s2 V/s at +5 mV"
if s1*s2 >= 0
  echo "Error: slopes do not bracket the null: no figure"
  quit 1
end
let un = uu[0] - s1*(uu[1] - uu[0])/(s2 - s1)
let om = abs(un)*1000
echo "offset_mv = $&om"
.endc
.end
