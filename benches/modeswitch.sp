quillct modeswitch: the resonator switched in while the modulator runs (transistors)
* qct_top with a DC input of din FS units, started in the textbook loop (mode
* low) as the dc bench starts. At tsw, between two rising edges, a bench-only
* switch pulls the mode pin high and Rg comes in. benches/overload_post.py reads
* the bitstream from the first rising edge after tsw: err is the triangular-window
* mean over 256 cycles after 64 against din, and recovery_cycles the first cycle
* from which every 64-cycle window lies within 0.02 FS of din.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param din=0.4 amp=0 fin=1 resonator=0
.param tsw=1.6225u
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

* mode pin pulled to vdd through 1 ohm from tsw (64.5 cycles after tck0), against
* the fixture's 50 ohm to ground
Vsw nsw 0 PWL(0 0 {tsw} 0 {tsw + 1n} 1)
Ssw mode vdd nsw 0 pullup
.model pullup sw vt=0.5 vh=0.1 ron=1 roff=1e12

* the step settings of benches/dc.sp, without its abstol and chgtol
.options method=gear reltol=1e-3 vntol=5e-5 rshunt=1e9 gmin=1e-10
.save v(out) v(outb) v(dinref) v(mode) v(xtop.x1p) v(xtop.x1n) v(xtop.x2p) v(xtop.x2n)
.control
* 65 cycles before the switch's first edge, 320 read after it, 8 of margin
tran 100p 9.835u 0 100p
let vo = v(out) - v(outb)
wrdata out.txt vo v(dinref)
meas tran mode_after find v(mode) at=2u
echo "mode_after = $&mode_after"
let x1 = v(xtop.x1p) - v(xtop.x1n)
let x2 = v(xtop.x2p) - v(xtop.x2n)
meas tran x2_before avg x2 from=0.4u to=1.6u
meas tran x2_after avg x2 from=3.3u to=9.7u
echo "x2_before = $&x2_before"
echo "x2_after = $&x2_after"
.endc
.end
