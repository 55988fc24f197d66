* qct_top: the quillct modulator
* mode (static): high puts the resonator's Rg in (the default, noise-transfer zeros
* at +-180.4 kHz), low leaves the textbook loop, NTF (1 - z^-1)^2
.subckt qct_top inp inn vrefp vrefn vcm ck t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 mode out outb vdd vss
xbias ib1 ib2 ib3 ib4 vdd vss qct_bias
xclk ck clk vdd vss qct_clk

* int1's DAC takes q, so it subtracts the bit; op-fp and on-fn are joined here
* by a wire, the loop break that the pm bench opens; x2 comes back through Rg
xi1 inp inn q qb vrefp vrefn vcm t1_0 t1_1 t1_2 mode x2p x2n x1p x1n x1p x1n ib1 ib2 vdd vss qct_int1

* int2's DAC and the direct path take qb
xi2 x1p x1n qb q vrefp vrefn vcm t2_0 t2_1 t2_2 x2p x2n x2p x2n ib3 ib4 vdd vss qct_int2
xdac0 qb q vrefp vrefn v0p v0n vdd vss qct_dac
xsum x2p x2n v0p v0n yp yn vss qct_sum

* decision on the rising edge, retimed on the falling edge
xcmp yp yn clk c cb vdd vss qct_cmp
xff c clk q qb vdd vss qct_ff
xobuf q out outb vdd vss qct_obuf
* the output buffer's input inverter again on qb, unloaded, so that q and qb
* carry the same load and switch the DAC slices' halves together
XOBN obd qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XOBP obd qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* estimated wire loads, about 0.1 fF/um of metal2 with the integrators side by
* side about 100 um apart and the logic beside the comparator
cw1p x1p vss 10f
cw1n x1n vss 10f
cw2p x2p vss 10f
cw2n x2n vss 10f
cwyp yp vss 5f
cwyn yn vss 5f
cw0p v0p vss 5f
cw0n v0n vss 5f
cwc c vss 3f
cwcb cb vss 3f
cwq q vss 20f
cwqb qb vss 20f
cwclk clk vss 20f
.ends qct_top
