quillct pm: OTA differential and common-mode loop phase margins with the integrators' load
* int1 feeding int2 as in the modulator, the summing network with its direct-path
* DAC, the comparator as load (clock low), the bias and qct_top's wire loads
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ip/qct_bias.sp
.include ip/qct_ota.sp
.include ip/qct_ota1.sp
.include ip/qct_cmfb.sp
.include ip/qct_cmfb1.sp
.include ip/qct_dac.sp
.include ip/qct_cmp.sp
.include ip/qct_sum.sp
.include ip/qct_int1.sp
.include ip/qct_int2.sp
* supply and references through 50 ohm
Vdd vdd 0 {vdd}
Vrp nrp 0 {vrefp}
Rrp nrp vrefp 50
Vrn nrn 0 {vrefn}
Rrn nrn vrefn 50
Vcm ncm 0 {vcm}
Rcm ncm vcm 50
* DAC bits, static through 50 ohm: int1 and the direct path with d high
Vd1 nd1 0 {vdd}
Rd1 nd1 d1 50
Vdb1 ndb1 0 0
Rdb1 ndb1 db1 50
* trim pins, all low (code 0) or all high (code 7: tcode altered below), through 50 ohm
.param tcode=0
Vt0 nt0 0 {vdd*tcode/7}
Rt0 nt0 t0 50
Vt1 nt1 0 {vdd*tcode/7}
Rt1 nt1 t1 50
Vt2 nt2 0 {vdd*tcode/7}
Rt2 nt2 t2 50
* bias
xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
* first integrator, input at vcm
* The integrators have no DC path, so an ideal servo (bench only, a 1e9 s
* low-pass) moves each DAC's references about vcm, gain 20 on the output.
* Only the OTA offset is servoed, and the DAC switches sit at vcm, their
* highest Ron.
* the resonator on (mode high) with Rg's far end at vcm: x2 is an OTA output, an
* AC ground at the OTAs' crossovers, and through int2 Rg would close the 180 kHz
* resonance inside both broken loops, whose phase then starts from another branch
Vmode nmode 0 {vdd}
Rmode nmode mode 50
xi1 ip1 in1 d1 db1 vr1p vr1n vcm t0 t1 t2 mode vcm vcm op1 on1 fp1 fn1 ib1 ib2 vdd 0 qct_int1
Rip ncm ip1 50
Rin ncm in1 50
Ex1 ex1 0 fp1 fn1 1
Rx1 ex1 lx1 1e9
Cx1 lx1 0 1
Bv1p sv1p 0 V = {vcm} - 10*v(lx1)
Rv1p sv1p vr1p 50
Bv1n sv1n 0 V = {vcm} + 10*v(lx1)
Rv1n sv1n vr1n 50

* second integrator, input joined to int1's fp/fn as in the modulator; its DAC
* references from the servo about vcm through 50 ohm
xi2 fp1 fn1 d1 db1 vr2p vr2n vcm t0 t1 t2 op2 on2 fp2 fn2 ib3 ib4 vdd 0 qct_int2
Ex2 ex2 0 fp2 fn2 1
Rx2 ex2 lx2 1e9
Cx2 lx2 0 1
Bv2p sv2p 0 V = {vcm} - 10*v(lx2)
Rv2p sv2p vr2p 50
Bv2n sv2n 0 V = {vcm} + 10*v(lx2)
Rv2n sv2n vr2n 50
* direct path, summing network and comparator (clock held low through 50 ohm)
xdac0 db1 d1 vrefp vrefn v0p v0n vdd 0 qct_dac
xsum fp2 fn2 v0p v0n yp yn 0 qct_sum
Vck nck 0 0
Rck nck clk 50
xcmp yp yn clk q qb vdd 0 qct_cmp
* wire loads of qct_top on the inter-block nets
cw1p fp1 0 10f
cw1n fn1 0 10f
cw2p fp2 0 10f
cw2n fn2 0 10f
cwyp yp 0 5f
cwyn yn 0 5f
cw0p v0p 0 5f
cw0n v0n 0 5f
* Middlebrook's double injection at each loop break, a voltage source in op->fp
* and on->fn and a current into fp/fn, driven as a pair: s = -1 differential,
* +1 common mode. With unit injection
*   Tv = -(v(op) + s v(on)) / (v(fp) + s v(fn))
*   Ti = (i(vxp) + s i(vxn)) / (2 - i(vxp) - s i(vxn))
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)
Vxp1 fp1 op1 dc 0 ac 0
Vxn1 fn1 on1 dc 0 ac 0
Ixp1 0 fp1 dc 0 ac 0
Ixn1 0 fn1 dc 0 ac 0
Vxp2 fp2 op2 dc 0 ac 0
Vxn2 fn2 on2 dc 0 ac 0
Ixp2 0 fp2 dc 0 ac 0
Ixn2 0 fn2 dc 0 ac 0

.options method=gear reltol=1e-4
* node sets on the bench's own nets only: a drawn int1 is extracted with its
* inner nodes renamed
.nodeset v(op1)=0.6 v(on1)=0.6 v(fp1)=0.6 v(fn1)=0.6 v(op2)=0.6 v(on2)=0.6 v(fp2)=0.6 v(fn2)=0.6

.control
set noaskquit
* margins and unity-gain frequencies, index 4 x (code index) + 2 x (OTA - 1) + mode
let pmv = vector(8)
let ugv = vector(8)
let nfail = 0
* scratch vectors kept in the constant plot (seen from every analysis plot)
let sv = 0
let idx = 0
let pm = 0
let ci = 0
foreach code 0 7
  alterparam tcode = $code
  reset
  op

* a failed .op leaves the outputs railed or off vcm
  foreach k 1 2
    let dd = abs(v(op$k) - v(on$k))
    let cmo = abs((v(op$k) + v(on$k))/2 - v(vcm))
    echo "op check code $code OTA$k: |op-on| = $&dd V, |cm-vcm| = $&cmo V"
    if dd >= 0.02
      echo "Error: OTA$k output not balanced at code $code: no figure"
      let nfail = nfail + 1
    end
    if cmo >= 0.02
      echo "Error: OTA$k output common mode off vcm at code $code: no figure"
      let nfail = nfail + 1
    end
  end
  if nfail > 0
    break
  end

  foreach k 1 2
    foreach m 0 1
      let sv = 2*$m - 1
      let idx = 4*ci + 2*($k - 1) + $m
      alter vxp$k acmag = 1
      alter vxn$k acmag = $&sv
      ac dec 40 10k 10g
      set pv = $curplot
      alter vxp$k acmag = 0
      alter vxn$k acmag = 0
      alter ixp$k acmag = 1
      alter ixn$k acmag = $&sv
      ac dec 40 10k 10g
      set pc = $curplot
      alter ixp$k acmag = 0
      alter ixn$k acmag = 0
      let tvv = -({$pv}.v(op$k) + sv*{$pv}.v(on$k)) / ({$pv}.v(fp$k) + sv*{$pv}.v(fn$k))
      let isum = i(vxp$k) + sv*i(vxn$k)
      let tii = isum / (2 - isum)
      let tl = (tvv*tii - 1) / (tvv + tii + 2)
      let tmag = mag(tl)
      let npt = length(tmag)
      if npt < 240
        echo "Error: loop $k mode $m code $code: .ac did not return its sweep"
        let nfail = nfail + 1
        break
      end
      let tph = 180/pi*cph(tl)
      let t0mag = tmag[0]
      let tpk = vecmax(tmag)
      if tpk <= 1
        echo "Error: loop $k mode $m code $code has |T| <= 1 everywhere: no figure"
        let nfail = nfail + 1
        break
      end
* the capacitor's feedback grows with frequency, so |T| can start under 1:
* the margin is taken at the last fall through 1
      meas ac fu when tmag=1 fall=last
      if length(fu) < 1
        echo "Error: loop $k mode $m code $code: no unity crossing"
        let nfail = nfail + 1
        break
      end
      meas ac phu find tph at=fu
      let pm = 180 + phu
      echo "loop OTA$k mode $m code $code: |T| 10 kHz $&t0mag, peak $&tpk, unity at $&fu Hz, PM $&pm deg"
      let pmv[idx] = pm
      let ugv[idx] = fu/1e6
    end
  end
  let ci = ci + 1
end
if nfail > 0
  echo "Error: pm bench failed ($&nfail checks): no figures"
  quit 1
end

* each code's figures under the row's name, every one judged
let ci = 0
foreach code 0 7
  let j = 4*ci
  let w0 = pmv[j]
  let w1 = pmv[j + 1]
  let w2 = pmv[j + 2]
  let w3 = pmv[j + 3]
  let u0 = ugv[j]
  let u1 = ugv[j + 1]
  let u2 = ugv[j + 2]
  let u3 = ugv[j + 3]
  echo "pm at trim code $code"
  echo "ota1_deg = $&w0"
  echo "cm1_deg = $&w1"
  echo "ota2_deg = $&w2"
  echo "cm2_deg = $&w3"
  echo "ota1_ugf_mhz = $&u0"
  echo "cm1_ugf_mhz = $&u1"
  echo "ota2_ugf_mhz = $&u2"
  echo "cm2_ugf_mhz = $&u3"
  let ci = ci + 1
end
.endc
.end
