quillct dc: triangular-window bitstream mean at a DC input (transistors)
* The whole modulator (qct_top, every block on transistors) with a DC input of
* din FS units (signoff runs din = -0.4 and +0.4). The bitstream is read at the
* rising clock edges by benches/dc_post.py, which prints
*   err = abs(triangular-window mean over 256 cycles after 64 - din)
* Integrators start at vcm (x = 0) and the latches in a defined state (.ic).
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param din=0.4 amp=0 fin=1 resonator=1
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
.include benches/start.inc
* 100 ps largest step: a larger one let the comparator's latch flip within one
* step, where the PSP devices found no Newton solution (doc/failures.md).
* abstol 1 nA and chgtol 1e-14 C: with the default 1 pA the time step collapsed
* at the 100 pF reference pins at ff_cold and ff_hot (doc/failures.md,
* Resonator mode)
.options method=gear reltol=1e-3 vntol=5e-5 abstol=1e-9 chgtol=1e-14 rshunt=1e9 gmin=1e-10
.save v(out) v(outb) v(dinref) i(vdd)
.control
* 64 + 256 cycles read, plus 8 cycles of margin: 328 T after tck0
tran 100p 8.21u 0 100p
let vo = v(out) - v(outb)
wrdata out.txt vo v(dinref)
.endc
.end
