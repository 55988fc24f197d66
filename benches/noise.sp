quillct noise: in-band input-referred noise of the loop filter (.noise estimate)
* int1 with its DAC, int2, the summing network with the direct-path DAC slice and
* the comparator as load, at vcm and the corner's trim code. The output is the
* comparator input y; the input is the differential modulator input. ngspice has
* no periodic noise analysis: the DAC switches sit in one state (d high), so this
* is a .noise estimate of a clocked circuit. Figures come from benches/noise_post.py.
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
.include benches/trim.inc

* supply and references through 50 ohm
Vdd vdd 0 {vdd}
Vrp nrp 0 {vrefp}
Rrp nrp vrefp 50
Vrn nrn 0 {vrefn}
Rrn nrn vrefn 50
Vcm ncm 0 {vcm}
Rcm ncm vcm 50

* differential input u about vcm, one source for .noise
Vu nu 0 dc 0 ac 1
Eip nip ncm nu 0 0.5
Ein nin ncm nu 0 -0.5
Rip nip ip1 50
Rin nin in1 50

* static bits and trim pins through 50 ohm
Vd1 nd1 0 {vdd}
Rd1 nd1 d1 50
Vdb1 ndb1 0 0
Rdb1 ndb1 db1 50
Vt10 nt10 0 {vdd*t1b0}
Rt10 nt10 t10 50
Vt11 nt11 0 {vdd*t1b1}
Rt11 nt11 t11 50
Vt12 nt12 0 {vdd*t1b2}
Rt12 nt12 t12 50
Vt20 nt20 0 {vdd*t2b0}
Rt20 nt20 t20 50
Vt21 nt21 0 {vdd*t2b1}
Rt21 nt21 t21 50
Vt22 nt22 0 {vdd*t2b2}
Rt22 nt22 t22 50

xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias

* DC servos (bench only): a 1e9 s low-pass sets each integrator's DAC references
* about vcm so that x1 = x2 = 0; open at every frequency of the sweep
* the resonator on (mode high): Rg from x2 into int1's virtual grounds, so its
* noise and the resonance are in the figure
Vmode nmode 0 {vdd}
Rmode nmode mode 50
xi1 ip1 in1 d1 db1 vr1p vr1n vcm t10 t11 t12 mode x2p x2n x1p x1n x1p x1n ib1 ib2 vdd 0 qct_int1
Ex1 ex1 0 x1p x1n 1
Rx1 ex1 lx1 1e9
Cx1 lx1 0 1
Bv1p sv1p 0 V = {vcm} - 10*v(lx1)
Rv1p sv1p vr1p 50
Bv1n sv1n 0 V = {vcm} + 10*v(lx1)
Rv1n sv1n vr1n 50
xi2 x1p x1n d1 db1 vr2p vr2n vcm t20 t21 t22 x2p x2n x2p x2n ib3 ib4 vdd 0 qct_int2
Ex2 ex2 0 x2p x2n 1
Rx2 ex2 lx2 1e9
Cx2 lx2 0 1
Bv2p sv2p 0 V = {vcm} - 10*v(lx2)
Rv2p sv2p vr2p 50
Bv2n sv2n 0 V = {vcm} + 10*v(lx2)
Rv2n sv2n vr2n 50

* direct path, sum, comparator (clock low) as load
xdac0 db1 d1 vrefp vrefn v0p v0n vdd 0 qct_dac
xsum x2p x2n v0p v0n yp yn 0 qct_sum
Vck nck 0 0
Rck nck clk 50
xcmp yp yn clk q qb vdd 0 qct_cmp

* wire loads of qct_top on the inter-block nets
cw1p x1p 0 10f
cw1n x1n 0 10f
cw2p x2p 0 10f
cw2n x2n 0 10f
cwyp yp 0 5f
cwyn yn 0 5f
cw0p v0p 0 5f
cw0n v0n 0 5f

.options method=gear reltol=1e-4
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.control
op
let dx1 = abs(v(x1p) - v(x1n))
let dx2 = abs(v(x2p) - v(x2n))
let cm1 = abs((v(x1p) + v(x1n))/2 - v(vcm))
let cm2 = abs((v(x2p) + v(x2n))/2 - v(vcm))
echo "op: |x1| $&dx1 V, |x2| $&dx2 V, cm1 $&cm1 V, cm2 $&cm2 V"
if dx1 > 0.02 or dx2 > 0.02 or cm1 > 0.02 or cm2 > 0.02
  echo "Error: operating point off its balanced state: no figure"
  quit 1
end
* 200 points a decade, past the band's edge: the post script integrates 1.8 to
* 312.5 kHz and checks its sum against ngspice's own over the sweep
noise v(yp,yn) vu dec 200 1.8k 320k 1
setplot noise1
set filetype=ascii
write noise1.raw
setplot noise2
print inoise_total
.endc
.end
