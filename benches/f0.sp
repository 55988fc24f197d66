quillct f0: the resonance of the first and second integrators through Rg (.ac, transistors)
* The whole modulator (qct_top, int1 extracted under signoff) with its clock pin
* held low and the references at vcm: the bits rest and the DAC slices put vcm
* on both their outputs, so no DAC adds a current and the loop of int1, int2
* and Rg is the only one closed. The transfer from the differential input u to
* x2 peaks at f0 = 1/(2 pi sqrt(Rg C1 R21 C2)) when x2 comes back with the sign
* that makes negative feedback; the textbook loop (mode low), the wrong sign
* and an open switch give no peak. benches/f0_post.py reads f0 with its sign
* from a line fitted to Re(1/(x2/u)) against w^2 over 20 to 500 kHz and prints
* f0_khz, negative for the wrong sign, with the peak of |x2/u| beside it.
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
.include ip/qct_ff.sp
.include ip/qct_obuf.sp
.include ip/qct_clk.sp
.include ip/qct_sum.sp
.include ip/qct_int1.sp
.include ip/qct_int2.sp
.include ip/qct_top.sp
.include benches/trim.inc

* supply; vcm and both references at vcm through 50 ohm
Vdd vdd 0 {vdd}
Vcm ncm 0 {vcm}
Rcm ncm vcm 50
Rrp ncm vrefp 50
Rrn ncm vrefn 50

* differential input u about vcm, with a bench-only servo (a 1e9 s low-pass,
* open over the sweep) that moves the input's DC to hold x2 at 0: with x2 fed
* back the wrong way the two integrators latch at the rails otherwise
Vu nu 0 dc 0 ac 1
Bsv nsv 0 V = v(xtop.x2p) - v(xtop.x2n)
Rsv nsv lsv 1e9
Csv lsv 0 1
Bip nip 0 V = v(ncm) + 0.5*v(nu) - 10*v(lsv)
Bin nin 0 V = v(ncm) - 0.5*v(nu) + 10*v(lsv)
Rip nip inp 50
Rin nin inn 50

* clock pin low, trim pins from the corner's code, the mode pin, through 50 ohm
Vck nck 0 0
Rck nck ck 50
Vt10 nt10 0 {vdd*t1b0}
Rt10 nt10 t1_0 50
Vt11 nt11 0 {vdd*t1b1}
Rt11 nt11 t1_1 50
Vt12 nt12 0 {vdd*t1b2}
Rt12 nt12 t1_2 50
Vt20 nt20 0 {vdd*t2b0}
Rt20 nt20 t2_0 50
Vt21 nt21 0 {vdd*t2b1}
Rt21 nt21 t2_1 50
Vt22 nt22 0 {vdd*t2b2}
Rt22 nt22 t2_2 50
Vmode nmode 0 {vdd*resonator}
Rmode nmode mode 50

xtop inp inn vrefp vrefn vcm ck t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 mode out outb vdd 0 qct_top
Cout out 0 1p
Coutb outb 0 1p

.options method=gear reltol=1e-4
* the flip-flop's master and slave from a defined state, so that no latch rests
* at mid-rail
.nodeset v(xtop.x1p)=0.6 v(xtop.x1n)=0.6 v(xtop.x2p)=0.6 v(xtop.x2n)=0.6
.nodeset v(xtop.q)=0 v(xtop.qb)={vdd}
.control
op
let dx1 = abs(v(xtop.x1p) - v(xtop.x1n))
let dx2 = abs(v(xtop.x2p) - v(xtop.x2n))
let q = v(xtop.q)
echo "op: |x1| $&dx1 V, |x2| $&dx2 V, q $&q V"
* a state far off its balance (the servo failed, a latch at a rail) would read
* a curve of the wrong gains
if dx1 > 0.1 or dx2 > 0.1
  echo "Error: operating point off its balanced state: no figure"
  quit 1
end
* 400 points a decade: f0_post.py fits a parabola to the peak's three points
ac dec 400 10k 10meg
let x2d = v(xtop.x2p) - v(xtop.x2n)
let mx = mag(x2d)
let px = ph(x2d)
let xr = real(x2d)
let xi = imag(x2d)
wrdata f0.txt mx px xr xi
.endc
.end
