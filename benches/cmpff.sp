quillct cmpff: comparator and retiming flip-flop at ss, -40 C, 1.08 V (transistors)
* qct_clk drives the clk net from pin ck (40 MHz, 100 ps edges, 50 ohm);
* qct_cmp sees a differential input dv about vcm 0.6 V through 5.2 kOhm a side
* (the passive summing network's Ra||Rb), its sign alternating every period
* (changed while the comparator resets), so a decision that keeps memory of
* the last one shows; qct_ff retimes on the falling edge and drives its real
* load: three DAC slices (to 20 kOhm loads at 0.6 V) and qct_obuf with 1 pF pins.
* Prints, for dv = 1 mV and 10 uV, over 6 decisions after the first two:
*   tdec_ns_DV   worst comparator decision time: rising clk (vdd/2 at the clk
*                net) to q or qb crossing vdd/2
*   budget_ns    T/2 - (setup + 1 ns), setup 0.27 ns from tables/delay_ff_ss_cold.csv
*   dmid_DV      worst distance of the flip-flop's d (comparator q) from its
*                nearer rail at each falling edge, in V
*   qmid_DV      worst distance of the flip-flop's q from its nearer rail 1 ns
*                after each falling edge, in V (a rail: under 0.05 vdd)
*   wrong_DV     number of retimed bits of the wrong sign
* make cmpff runs it; it is outside CI.
.param vdd=1.08 vcm=0.6 vrefp=0.85 vrefn=0.35 trimset=1
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.include ip/qct_clk.sp
.include ip/qct_cmp.sp
.include ip/qct_ff.sp
.include ip/qct_dac.sp
.include ip/qct_obuf.sp
.options method=gear reltol=1e-4
.param tper=25n tck0=10n dv=1m
.csparam tper={tper}
.csparam tck0={tck0}
.csparam vdd={vdd}
Vdd vdd 0 {vdd}
Vck nck 0 PULSE(0 {vdd} {tck0 - 50p} 100p 100p {tper/2 - 100p} {tper})
Rck nck ck 50
xclk ck clk vdd 0 qct_clk
* input: +dv/2 and -dv/2 about vcm, sign flipped every period at tck0 + (n + 0.6) T
Bdv ndv 0 V = {dv} * (1 - 2 * (floor((time - {tck0} + 0.4*{tper}) / {tper}) - 2*floor((time - {tck0} + 0.4*{tper}) / (2*{tper}))))
Vcm ncm 0 {vcm}
Eip sp ncm ndv 0 0.5
Ein sn ncm ndv 0 -0.5
Rip sp inp 5.2k
Rin sn inn 5.2k
xcmp inp inn clk c cb vdd 0 qct_cmp
xff c clk q qb vdd 0 qct_ff
* the flip-flop's load: three DAC slices and the output buffer
Vrp nrp 0 {vrefp}
Rrp nrp vrefp 50
Vrn nrn 0 {vrefn}
Rrn nrn vrefn 50
xd1 q qb vrefp vrefn v1p v1n vdd 0 qct_dac
xd2 qb q vrefp vrefn v2p v2n vdd 0 qct_dac
xd3 qb q vrefp vrefn v3p v3n vdd 0 qct_dac
R1p v1p ncm 20k
R1n v1n ncm 20k
R2p v2p ncm 39k
R2n v2n ncm 39k
R3p v3p ncm 35k
R3n v3n ncm 35k
xob q out outb vdd 0 qct_obuf
Cout out 0 1p
Coutb outb 0 1p
.ic v(c)=0 v(cb)={vdd} v(xff.s)=0 v(xff.m)={vdd}
.save v(clk) v(c) v(cb) v(q) v(ndv)
.control
let nd = 6
foreach dvv 1m 10u
  alterparam dv = $dvv
  reset
  tran 5p 210n 0 20p
  let worst = 0
  let dmid = 0
  let qmid = 0
  let wrong = 0
  let k = 2
  while k lt 2 + nd
    let tr = tck0 + k * tper
    meas tran tclk when v(clk)=0.54 rise=1 from=$&tr
    let t1 = tclk
    meas tran tq when v(c)=0.54 cross=1 from=$&t1
    meas tran tqb when v(cb)=0.54 cross=1 from=$&t1
    let ta = tq - t1
    let tb = tqb - t1
    let td = ta
    if tb lt ta
      let td = tb
    end
    if td gt worst
      let worst = td
    end
    let tf = tr + tper / 2
    meas tran tfall when v(clk)=0.54 fall=1 from=$&tr
    meas tran vd find v(c) at=tfall
    let tq1 = tfall + 1n
    meas tran vq find v(q) at=$&tq1
    meas tran sg find v(ndv) at=tfall
    let dd = vd
    if vdd - vd lt dd
      let dd = vdd - vd
    end
    if dd gt dmid
      let dmid = dd
    end
    let dq = vq
    if vdd - vq lt dq
      let dq = vdd - vq
    end
    if dq gt qmid
      let qmid = dq
    end
    if (sg gt 0) and (vq lt vdd / 2)
      let wrong = wrong + 1
    end
    if (sg lt 0) and (vq gt vdd / 2)
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let tdec_ns = worst * 1e9
  let budget_ns = tper / 2 * 1e9 - 0.27 - 1
  echo tdec_ns_$dvv = $&tdec_ns
  echo budget_ns_$dvv = $&budget_ns
  echo dmid_$dvv = $&dmid
  echo qmid_$dvv = $&qmid
  echo wrong_$dvv = $&wrong
end
.endc
.end
