* fixture.inc: the modulator qct_top in its bench surroundings, shared by the
* dc, sine and startup-free whole-circuit decks. Included after the deck sets
* din (DC input, FS units), amp/fin (sine, FS units and Hz) and resonator (the mode pin).
* Full scale is 1 V peak-to-peak differential: 1 FS unit = 0.5 V differential,
* so each input side moves by 0.25 V per FS unit about vcm.
* Every signal and clock comes through 50 ohm into 1 pF of pad and package
* capacitance at the pin, and the references and vcm have the board's 100 pF
* decoupling capacitor at their pins, as on a board; the clock is a
* 40 MHz square with 100 ps edges, rising edges at tck0 + n T; out and outb
* carry 1 pF.
.param tper=25n tck0=10n
.include ip/qct_int1.sp
.include ip/qct_int2.sp
.include ip/qct_top.sp
.include benches/trim.inc
* supply and references (references through 50 ohm, as from a board)
Vdd vdd 0 {vdd}
Vrp nrp 0 {vrefp}
Rrp nrp vrefp 50
Vrn nrn 0 {vrefn}
Rrn nrn vrefn 50
Vcm ncm 0 {vcm}
Rcm ncm vcm 50
* input, differential about vcm
Vip nip 0 SIN({vcm + 0.25*din} {0.25*amp} {fin} 0 0 0)
Rip nip inp 50
Vin nin 0 SIN({vcm - 0.25*din} {-0.25*amp} {fin} 0 0 0)
Rin nin inn 50
Vdinref dinref 0 {din}
Rdinref dinref 0 1meg
* clock
Vck nck 0 PULSE(0 {vdd} {tck0 - 50p} 100p 100p {tper/2 - 100p} {tper})
Rck nck ck 50
* mode pin, static: resonator (a param of the deck, 1 on, the default) or the
* textbook loop (0)
Vmode nmode 0 {vdd*resonator}
Rmode nmode mode 50
* trim pins, static, from the corner's trim code (benches/trim.inc)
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
* pad and package capacitance at each driven pin; the references and vcm
* also carry the board's 100 pF decoupling capacitor at their pins
Cpvrp vrefp 0 100p
Cpvrn vrefn 0 100p
Cpvcm vcm 0 100p
Cpck ck 0 1p
Cpip inp 0 1p
Cpin inn 0 1p
xtop inp inn vrefp vrefn vcm ck t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 mode out outb vdd 0 qct_top
Cout out 0 1p
Coutb outb 0 1p
