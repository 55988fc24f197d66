quillct startup: constant-gm bias start-up inside the whole modulator
* Four copies of qct_top, each on its own supply: a 0.1 us ramp, a 10 us ramp,
* supply up with the bias forced into its zero-current state, and supply up
* with the bias started live. The live copy's final current centres the 2 %
* band (benches/startup_post.py), so a bias that never starts cannot read 0 us.
* The current is read as the voltage across Rs (xbias.ns).
* The clock pin is held low: the start-up does not depend on it, and four
* running modulators would not fit one corner's time.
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
.include ip/qct_ff.sp
.include ip/qct_clk.sp
.include ip/qct_obuf.sp
.include ip/qct_sum.sp
.include ip/qct_int1.sp
.include ip/qct_int2.sp
.include ip/qct_top.sp
.include benches/trim.inc
.options method=gear reltol=1e-4
* ramp ends, given again to benches/startup_post.py
.param tf=0.1u ts=10u

* copy f, 0.1 us supply ramp
Vddf vddf 0 PWL(0 0 {tf} {vdd})
Vrpf nrpf 0 PWL(0 0 {tf} {vrefp})
Rrpf nrpf vrefpf 50
Vrnf nrnf 0 PWL(0 0 {tf} {vrefn})
Rrnf nrnf vrefnf 50
Vcmf ncmf 0 PWL(0 0 {tf} {vcm})
Rcmf ncmf vcmf 50
Ripf ncmf inpf 50
Rinf ncmf innf 50
Rckf 0 ckf 50
Et10f nt10f 0 vddf 0 {t1b0}
Rt10f nt10f t1_0f 50
Et11f nt11f 0 vddf 0 {t1b1}
Rt11f nt11f t1_1f 50
Et12f nt12f 0 vddf 0 {t1b2}
Rt12f nt12f t1_2f 50
Et20f nt20f 0 vddf 0 {t2b0}
Rt20f nt20f t2_0f 50
Et21f nt21f 0 vddf 0 {t2b1}
Rt21f nt21f t2_1f 50
Et22f nt22f 0 vddf 0 {t2b2}
Rt22f nt22f t2_2f 50
Emodef nmodef 0 vddf 0 1
Rmodef nmodef modef 50
xtopf inpf innf vrefpf vrefnf vcmf ckf t1_0f t1_1f t1_2f t2_0f t2_1f t2_2f modef outf outbf vddf 0 qct_top
Coutf outf 0 1p
Coutbf outbf 0 1p

* copy s, 10 us supply ramp
Vdds vdds 0 PWL(0 0 {ts} {vdd})
Vrps nrps 0 PWL(0 0 {ts} {vrefp})
Rrps nrps vrefps 50
Vrns nrns 0 PWL(0 0 {ts} {vrefn})
Rrns nrns vrefns 50
Vcms ncms 0 PWL(0 0 {ts} {vcm})
Rcms ncms vcms 50
Rips ncms inps 50
Rins ncms inns 50
Rcks 0 cks 50
Et10s nt10s 0 vdds 0 {t1b0}
Rt10s nt10s t1_0s 50
Et11s nt11s 0 vdds 0 {t1b1}
Rt11s nt11s t1_1s 50
Et12s nt12s 0 vdds 0 {t1b2}
Rt12s nt12s t1_2s 50
Et20s nt20s 0 vdds 0 {t2b0}
Rt20s nt20s t2_0s 50
Et21s nt21s 0 vdds 0 {t2b1}
Rt21s nt21s t2_1s 50
Et22s nt22s 0 vdds 0 {t2b2}
Rt22s nt22s t2_2s 50
Emodes nmodes 0 vdds 0 1
Rmodes nmodes modes 50
xtops inps inns vrefps vrefns vcms cks t1_0s t1_1s t1_2s t2_0s t2_1s t2_2s modes outs outbs vdds 0 qct_top
Couts outs 0 1p
Coutbs outbs 0 1p

* copy z, supply up, bias forced to zero current
Vddz vddz 0 PWL(0 {vdd} 1u {vdd})
Vrpz nrpz 0 PWL(0 {vrefp} 1u {vrefp})
Rrpz nrpz vrefpz 50
Vrnz nrnz 0 PWL(0 {vrefn} 1u {vrefn})
Rrnz nrnz vrefnz 50
Vcmz ncmz 0 PWL(0 {vcm} 1u {vcm})
Rcmz ncmz vcmz 50
Ripz ncmz inpz 50
Rinz ncmz innz 50
Rckz 0 ckz 50
Et10z nt10z 0 vddz 0 {t1b0}
Rt10z nt10z t1_0z 50
Et11z nt11z 0 vddz 0 {t1b1}
Rt11z nt11z t1_1z 50
Et12z nt12z 0 vddz 0 {t1b2}
Rt12z nt12z t1_2z 50
Et20z nt20z 0 vddz 0 {t2b0}
Rt20z nt20z t2_0z 50
Et21z nt21z 0 vddz 0 {t2b1}
Rt21z nt21z t2_1z 50
Et22z nt22z 0 vddz 0 {t2b2}
Rt22z nt22z t2_2z 50
Emodez nmodez 0 vddz 0 1
Rmodez nmodez modez 50
xtopz inpz innz vrefpz vrefnz vcmz ckz t1_0z t1_1z t1_2z t2_0z t2_1z t2_2z modez outz outbz vddz 0 qct_top
Coutz outz 0 1p
Coutbz outbz 0 1p

* copy l, supply up, bias live
Vddl vddl 0 PWL(0 {vdd} 1u {vdd})
Vrpl nrpl 0 PWL(0 {vrefp} 1u {vrefp})
Rrpl nrpl vrefpl 50
Vrnl nrnl 0 PWL(0 {vrefn} 1u {vrefn})
Rrnl nrnl vrefnl 50
Vcml ncml 0 PWL(0 {vcm} 1u {vcm})
Rcml ncml vcml 50
Ripl ncml inpl 50
Rinl ncml innl 50
Rckl 0 ckl 50
Et10l nt10l 0 vddl 0 {t1b0}
Rt10l nt10l t1_0l 50
Et11l nt11l 0 vddl 0 {t1b1}
Rt11l nt11l t1_1l 50
Et12l nt12l 0 vddl 0 {t1b2}
Rt12l nt12l t1_2l 50
Et20l nt20l 0 vddl 0 {t2b0}
Rt20l nt20l t2_0l 50
Et21l nt21l 0 vddl 0 {t2b1}
Rt21l nt21l t2_1l 50
Et22l nt22l 0 vddl 0 {t2b2}
Rt22l nt22l t2_2l 50
Emodel nmodel 0 vddl 0 1
Rmodel nmodel model 50
xtopl inpl innl vrefpl vrefnl vcml ckl t1_0l t1_1l t1_2l t2_0l t2_1l t2_2l model outl outbl vddl 0 qct_top
Coutl outl 0 1p
Coutbl outbl 0 1p

* the board's 100 pF decoupling capacitor at each copy's reference and vcm pins,
* as in benches/fixture.inc; without it the 10 us ramp's copy stopped with
* 'Timestep too small' at its vrefp pin at ss, -40 C with the bias start-up
* slip planted (doc/failures.md, Loop shape and distortion at the cold corner)
Cpvvrefpf vrefpf 0 100p
Cpvvrefnf vrefnf 0 100p
Cpvvcmf vcmf 0 100p
Cpvvrefps vrefps 0 100p
Cpvvrefns vrefns 0 100p
Cpvvcms vcms 0 100p
Cpvvrefpz vrefpz 0 100p
Cpvvrefnz vrefnz 0 100p
Cpvvcmz vcmz 0 100p
Cpvvrefpl vrefpl 0 100p
Cpvvrefnl vrefnl 0 100p
Cpvvcml vcml 0 100p

* forced zero-current state and live state of the bias
.ic v(xtopz.xbias.vbp)={vdd} v(xtopz.xbias.vbn)=0 v(xtopz.xbias.ns)=0 v(xtopz.xbias.su)=0
.ic v(xtopl.xbias.vbp)={vdd-0.6} v(xtopl.xbias.vbn)=0.42 v(xtopl.xbias.ns)=0.08 v(xtopl.xbias.su)=0
.save v(xtopf.xbias.ns) v(xtops.xbias.ns) v(xtopz.xbias.ns) v(xtopl.xbias.ns)

.control
* uic: the ramped copies start unpowered, and no operating point of four
* modulators has to be found; 3 us past the slow ramp shows a late settling
tran 2n 13u 0 10n uic
wrdata startup.txt v(xtopf.xbias.ns) v(xtops.xbias.ns) v(xtopz.xbias.ns) v(xtopl.xbias.ns)
.endc
.end
