quillct dacdelay: each DAC slice's delay by direction of the bit, in the running modulator (transistors)
* The whole modulator (benches/fixture.inc) at a zero DC input, where the bit
* changes at nearly every falling edge, both ways in turn. Each slice drives its
* own load: int1's DAC into Rd1 and OTA1's virtual ground (the extracted int1
* under signoff), int2's into Rd2, the direct path's into the summing network;
* the flip-flop carries its real load (the three slices, the output buffer and
* qct_top's wires). dacdelay_post.py reads the differential output of each
* slice about every falling edge of the clock pin ck where q changes, and prints the
* delay by direction as the step's area-equivalent delay (what the integrator
* sees), its difference by direction, the charge each direction draws from the
* references and the common mode that each direction leaves at the slice's
* outputs.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=0
.param din=0 amp=0 fin=1 resonator=1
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
.include benches/fixture.inc
.include benches/start.inc
.options method=gear reltol=1e-4 vntol=5e-6 rshunt=1e9 gmin=1e-10
.save v(ck) v(xtop.clk) v(xtop.q) v(xtop.qb) v(xtop.xi1.vp) v(xtop.xi1.vn) v(xtop.xi2.vp) v(xtop.xi2.vn)
+ v(xtop.v0p) v(xtop.v0n) v(vrefp) v(vrefn) v(nrp) v(nrn)
.control
tran 20p 0.51u 0 20p
* the circuit's current from each reference: the 50 ohm's current less what
* the 100 pF decoupling capacitor at the pin supplies (dacdelay_post.py adds it)
let irp = (v(nrp) - v(vrefp)) / 50
let irn = (v(nrn) - v(vrefn)) / 50
wrdata waves.txt v(ck) v(xtop.clk) v(xtop.q) v(xtop.qb) v(xtop.xi1.vp) v(xtop.xi1.vn) v(xtop.xi2.vp) v(xtop.xi2.vn) v(xtop.v0p) v(xtop.v0n) irp irn v(vrefp) v(vrefn)
.endc
.end
