quillct sine: SNDR and power of the whole modulator (transistors, typical)
* qct_top with a -6 dBFS sine (amp 0.5 FS) at bin 9 of a 4096-point record
* (87.89 kHz; its third harmonic, 263.7 kHz, falls in the 312.5 kHz band).
* 64 cycles of settling, then 4096 cycles read at the rising clock edges by
* benches/sine_post.py (Hann window), which prints sndr_db and ideal_db (the
* ideal loop of tools/loop.py with the same input). The devices are silent in
* a transient: this SNDR holds quantisation noise and distortion, no noise.
* power_mw: supply power plus the power drawn from each reference source
* (absolute value of each mean), averaged over the 4096 cycles read.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param din=0 amp=0.5 fin=87890.625 resonator=1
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
* reltol 1e-4 and a 1 ns largest step. The PSP devices (through OSDI, no
* voltage limiting) stopped with 'timestep too small' at reltol 1e-3 with a
* 1 ns or a 200 ps largest step (the latter 72 us into this record), at 3e-4
* with 1 ns (13 us in) and at 1e-4 with 2.5 ns (doc/failures.md); 1e-4 at
* 1 ns takes about 180 time points a cycle. trtol 30 (7 by default) loosens
* the truncation-error test alone, Newton's tolerance staying at 1e-4: 1.45
* times faster, the whole record run through, and x1 and x2 within 32 and
* 290 uV of a reltol 5e-5 run ten cycles in, against 14 and 86 uV at trtol 7
* (doc/failures.md, CI); trtol 70 stopped 1.9 us in
.options method=gear reltol=1e-4 trtol=30 vntol=5e-5 rshunt=1e9 gmin=1e-10
.save v(out) v(outb) i(vdd) i(vrp) i(vrn) i(vcm) v(vdd) v(nrp) v(nrn) v(ncm)
.control
* 64 + 4096 cycles read, plus 8 cycles of margin, after tck0
tran 100p 104.21u 0 1n
let vo = v(out) - v(outb)
wrdata out.txt vo
* the record read: rising edges 64 .. 4159
meas tran idd avg i(vdd) from=1.61u to=104.01u
meas tran irp avg i(vrp) from=1.61u to=104.01u
meas tran irn avg i(vrn) from=1.61u to=104.01u
meas tran icm avg i(vcm) from=1.61u to=104.01u
let pvdd = -idd*v(vdd)[0]
let supply_mw = 1000*pvdd
let pref = abs(irp*v(nrp)[0]) + abs(irn*v(nrn)[0]) + abs(icm*v(ncm)[0])
let power_mw = 1000*(pvdd + pref)
echo "power_mw = $&power_mw"
echo "supply_mw = $&supply_mw"
.endc
.end
