quillct f0: the resonance of the first and second integrators through Rg (.ac, transistors)
* int1 (extracted under signoff) and int2 as in qct_top, x2 back into int1's
* virtual grounds through Rg and its mode switch, int2 loaded by the summing
* network, the direct path's DAC slice and the comparator (clock low). The DACs
* are static: the bits are held and the references sit at vcm, so no DAC adds
* a DC current and every stage rests near its balanced state. The transfer
* from the differential input u to x2 peaks at f0 = 1/(2 pi sqrt(Rg C1 R21 C2))
* when x2 comes back with the sign that makes negative feedback; the textbook
* loop (mode low) and the wrong sign (x2p to gn) give no peak. benches/f0_post.py
* finds the peak and prints f0_khz, or exits non-zero where there is none.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param resonator=1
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

* supply through nothing, vcm and the DAC references through 50 ohm, all at vcm
Vdd vdd 0 {vdd}
Vcm ncm 0 {vcm}
Rcm ncm vcm 50
Rrp ncm vr 50

* differential input u about vcm
Vu nu 0 dc 0 ac 1
Eip nip ncm nu 0 0.5
Ein nin ncm nu 0 -0.5
Rip nip ip1 50
Rin nin in1 50

* static bits, trim pins from the corner's code, the mode pin, through 50 ohm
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
Vmode nmode 0 {vdd*resonator}
Rmode nmode mode 50

xbias ib1 ib2 ib3 ib4 vdd 0 qct_bias
xi1 ip1 in1 d1 db1 vr vr vcm t10 t11 t12 mode x2p x2n x1p x1n x1p x1n ib1 ib2 vdd 0 qct_int1
xi2 x1p x1n db1 d1 vr vr vcm t20 t21 t22 x2p x2n x2p x2n ib3 ib4 vdd 0 qct_int2
xdac0 db1 d1 vr vr v0p v0n vdd 0 qct_dac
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
echo "op: |x1| $&dx1 V, |x2| $&dx2 V"
* in the resonator mode x2 carries int1's offset times Rg/(Rin1 || Rd1): a
* state far off its balance would read a curve of the wrong gains
if dx1 > 0.1 or dx2 > 0.1
  echo "Error: operating point off its balanced state: no figure"
  quit 1
end
* 400 points a decade: f0_post.py fits a parabola to the peak's three points
ac dec 400 10k 10meg
let x2d = v(x2p) - v(x2n)
let mx = mag(x2d)
let px = ph(x2d)
wrdata f0.txt mx px
.endc
.end
