quillct headroom: VDS - VDSAT of every MOS in the OTAs, CMFBs and bias
* Capacitors are open and the DAC switches are replaced by their reference levels
* (bit high). Bench-only servos hold x1 and x2 at xset. The deck names no device:
* `show` lists every MOS and benches/headroom_post.py picks each state's worst.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param xset=0
* arm resistances of ip/qct_int1.sp and ip/qct_int2.sp, DAC Ron included; they
* must follow those files, as the cells of xo1, xc1, xo2 and xc2 must
.param rin1=5.6k rd1=5.6k r21=21.9k rd2=36.67k
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ip/qct_bias.sp
.include ip/qct_ota.sp
.include ip/qct_ota1.sp
.include ip/qct_cmfb.sp
.include ip/qct_cmfb1.sp
.include ip/qct_sum.sp

* supply and references through 50 ohm
Vdd vdd 0 {vdd}
Vrp nrp 0 {vrefp}
Rrp nrp vrefp 50
Vrn nrn 0 {vrefn}
Rrn nrn vrefn 50
Vcm ncm 0 {vcm}
Rcm ncm vcm 50

xb ib1 ib2 ib3 ib4 vdd 0 qct_bias

* first integrator: Rin1 from the input, Rd1 from the references
xo1 gp1 gn1 x1p x1n cmc1 ib1 vdd 0 qct_ota1
xc1 x1p x1n vcm cmc1 ib2 vdd 0 qct_cmfb1
XRi1p u1p gn1 0 rppd w=1u l={(rin1 - 70)/256.9*1e-6} b=0
XRi1n u1n gp1 0 rppd w=1u l={(rin1 - 70)/256.9*1e-6} b=0
XRd1p vrefp gp1 0 rppd w=1u l={(rd1 - 70)/256.9*1e-6} b=0
XRd1n vrefn gn1 0 rppd w=1u l={(rd1 - 70)/256.9*1e-6} b=0

* int1 servo on the input; a gain of 100 or more lost the operating point at +-0.4 V
Bu1 nu1 0 V = {(vrefp - vrefn)*rin1/rd1} + 10*(v(x1p) - v(x1n) - {xset})
Bu1p su1p 0 V = {vcm} + 0.5*v(nu1)
Ru1p su1p u1p 50
Bu1n su1n 0 V = {vcm} - 0.5*v(nu1)
Ru1n su1n u1n 50

* second integrator: R21 from x1, Rd2 from its DAC
xo2 gp2 gn2 x2p x2n cmc2 ib3 vdd 0 qct_ota
xc2 x2p x2n vcm cmc2 ib4 vdd 0 qct_cmfb
XR21p x1p gn2 0 rppd w=1u l={(r21 - 70)/256.9*1e-6} b=0
XR21n x1n gp2 0 rppd w=1u l={(r21 - 70)/256.9*1e-6} b=0
XRd2p v2p gp2 0 rppd w=1u l={(rd2 - 70)/256.9*1e-6} b=0
XRd2n v2n gn2 0 rppd w=1u l={(rd2 - 70)/256.9*1e-6} b=0

* int2 servo on its DAC levels
Bw2 nw2 0 V = {xset*rd2/r21} - 10*(v(x2p) - v(x2n) - {xset})
Bv2p sv2p 0 V = {vcm} + 0.5*v(nw2)
Rv2p sv2p v2p 50
Bv2n sv2n 0 V = {vcm} - 0.5*v(nw2)
Rv2n sv2n v2n 50

* summing network, the direct-path DAC on the references (inverted bit), yp/yn
* ending on the comparator's gates
xs x2p x2n vrefn vrefp yp yn 0 qct_sum

.options method=gear reltol=1e-4
.nodeset v(x1p)={vcm + xset/2} v(x1n)={vcm - xset/2} v(x2p)={vcm + xset/2} v(x2n)={vcm - xset/2}
.nodeset v(gp1)={vcm} v(gn1)={vcm} v(gp2)={vcm} v(gn2)={vcm}
.nodeset v(nu1)={(vrefp - vrefn)*rin1/rd1} v(nw2)={xset*rd2/r21}
.control
set noaskquit
foreach x 0 0.4 -0.4
  alterparam xset = $x
  reset
  op
  let e1 = abs(v(x1p) - v(x1n) - $x)
  let e2 = abs(v(x2p) - v(x2n) - $x)
  let c1 = abs((v(x1p) + v(x1n))/2 - v(vcm))
  let c2 = abs((v(x2p) + v(x2n))/2 - v(vcm))
  echo "headroom state $x V: x error $&e1 and $&e2 V, common mode off vcm by $&c1 and $&c2 V"
  if e1 > 0.005 or e2 > 0.005 or c1 > 0.1 or c2 > 0.1
    echo "Error: operating point at state $x V is not the one asked for: no figure"
    quit 1
  end
  echo "headroom devices begin $x"
  show all : vds vdss ids vgs
  echo "headroom devices end $x"
end
.endc
.end
