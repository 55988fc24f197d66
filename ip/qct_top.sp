* qct_top: the quillct modulator. Second-order CT delta-sigma, single bit.
* Loop (architecture.md, Loop): int1 -> int2 -> passive sum with the direct
* path -> StrongARM (decides on the rising edge of clk) -> retiming flip-flop
* (falling edge) -> three NRZ DAC slices. The half-clock excess loop delay is
* fixed by the retiming and compensated by the direct path (k0 = 0.875).
* Polarity: q high means v = +1. int1 subtracts v from the input (its DAC is
* fed q), int2 adds v with the same sign as x1 enters it (its DAC is fed qb),
* the direct path enters y with a minus sign (its DAC is fed qb):
*   dx1/dt = -(u - v)/(Rin1 C1),  dx2/dt = -(x1/R21 + v/Rd2)/C2,
*   y = g2 x2 - g0 v,  q = (y > 0) at the rising edge, retimed at the falling.
* Estimated wire loads cw* (ideal capacitors) sit on the inter-block nets:
* about 0.1 fF/um of metal2 at the lengths a floorplan of these blocks gives
* (integrators side by side, about 100 um apart; logic beside the comparator).
.subckt qct_top inp inn vrefp vrefn vcm ck t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 out outb vdd vss
xbias ib1 ib2 ib3 ib4 vdd vss qct_bias
xclk ck clk vdd vss qct_clk
* first integrator: op/fp and on/fn joined by a wire here (loop-break ports)
xi1 inp inn q qb vrefp vrefn vcm t1_0 t1_1 t1_2 x1p x1n x1p x1n ib1 ib2 vdd vss qct_int1
* second integrator: its DAC takes the inverted bit
xi2 x1p x1n qb q vrefp vrefn vcm t2_0 t2_1 t2_2 x2p x2n x2p x2n ib3 ib4 vdd vss qct_int2
* direct-path DAC slice, inverted bit, and the passive sum at the comparator input
xdac0 qb q vrefp vrefn v0p v0n vdd vss qct_dac
xsum x2p x2n v0p v0n yp yn vss qct_sum
xcmp yp yn clk c cb vdd vss qct_cmp
xff c clk q qb vdd vss qct_ff
xobuf q out outb vdd vss qct_obuf
* estimated wire loads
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
