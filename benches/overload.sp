quillct overload: recovery of the whole modulator from both integrators at their rails
* qct_top with a DC input of din FS units, started with x1 and x2 at full swing
* of one sign (xstart = +1: each integrator's p output near vdd and n output near
* vss; -1 the reverse). The OTA inputs are left to the operating point, so each
* integrating capacitor starts charged to its output's rail. The bitstream is
* read at the rising clock edges 0 .. 319 by benches/overload_post.py, which
* prints err (triangular-window mean over 256 cycles after 64, against din, as
* the dc bench) and recovery_cycles (64-cycle windows). The deck prints the
* cycle at which each state first crosses zero.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param din=0.4 amp=0 fin=1 resonator=1
.param xstart=1
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* leaf cells (signoff supplies its own copies and drops these lines)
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
.include benches/fixture.inc

* integrator outputs 50 mV inside the rails; latches start low on one side
.param xhi={vdd - 0.05} xlo=0.05
.ic v(xtop.x1p)={xstart > 0 ? xhi : xlo} v(xtop.x1n)={xstart > 0 ? xlo : xhi}
.ic v(xtop.x2p)={xstart > 0 ? xhi : xlo} v(xtop.x2n)={xstart > 0 ? xlo : xhi}
.ic v(xtop.cb)=0 v(xtop.xff.m)=0 v(xtop.xff.s)=0

* the step settings of benches/dc.sp, without its abstol and chgtol
.options method=gear reltol=1e-3 vntol=5e-5 rshunt=1e9 gmin=1e-10
.save v(out) v(outb) v(dinref) v(xtop.x1p) v(xtop.x1n) v(xtop.x2p) v(xtop.x2n)
.control
* 320 cycles read, plus 8 cycles of margin: 328 T after tck0
tran 100p 8.21u 0 100p
let vo = v(out) - v(outb)
wrdata out.txt vo v(dinref)
let x1 = v(xtop.x1p) - v(xtop.x1n)
let x2 = v(xtop.x2p) - v(xtop.x2n)
meas tran x1start find x1 at=0
meas tran x2start find x2 at=0
echo "x1start = $&x1start"
echo "x2start = $&x2start"

* first zero crossing of each state, in clock cycles from the start; a state
* that stays at its rail leaves the measure failed and the run void
meas tran tx1 when x1=0 cross=1
meas tran tx2 when x2=0 cross=1
let x1_zero_cycles = tx1/25e-9
let x2_zero_cycles = tx2/25e-9
echo "x1_zero_cycles = $&x1_zero_cycles"
echo "x2_zero_cycles = $&x2_zero_cycles"
.endc
.end
