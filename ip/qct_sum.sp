* qct_sum: passive sum at the comparator input, y = g2 x2 + g0 v0
.subckt qct_sum xp xn v0p v0n yp yn vss
* Ra/Rb = g0/g2 = 0.176 comes from the fit of the per-path responses on
* transistors at tt (make fit, doc/loop.md), which absorbs the OTAs' lag.
* Ra + Rb = 40 kohm a side loads OTA2 lightly, and Ra||Rb = 5.1 kohm lets the
* comparator's kickback settle.

* cross arms, x2n to v0p and x2p to v0n, each Ra + Rb in the same segments.
* Through Ra + Rb each DAC output draws a current that follows x2 from the
* reference its bit picks, and the references' source resistance (50 ohm at
* the board) turned it into an error of int1's DAC slice, whose bit is always
* the other: a resonator term of the wrong sign, 0.24 of Rg's. With the cross
* arms each output draws (x2p + x2n)/2 only, a common mode
XRcp1 xn rcp1 vss rppd w=1u l=23.03u b=0
XRcp2 rcp1 rcp2 vss rppd w=1u l=32.83u b=0
XRcp3 rcp2 rcp3 vss rppd w=1u l=32.83u b=0
XRcp4 rcp3 rcp4 vss rppd w=1u l=32.83u b=0
XRcp5 rcp4 v0p vss rppd w=1u l=32.83u b=0
XRcn1 xp rcn1 vss rppd w=1u l=23.03u b=0
XRcn2 rcn1 rcn2 vss rppd w=1u l=32.83u b=0
XRcn3 rcn2 rcn3 vss rppd w=1u l=32.83u b=0
XRcn4 rcn3 rcn4 vss rppd w=1u l=32.83u b=0
XRcn5 rcn4 v0n vss rppd w=1u l=32.83u b=0

* Ra 5.99 kohm (256.9 ohm/um x l + 70 ohm)
XRap xp yp vss rppd w=1u l=23.03u b=0
XRan xn yn vss rppd w=1u l=23.03u b=0

* Rb 34.01 kohm in four segments, to interleave with Ra
XRbp1 v0p rbp1 vss rppd w=1u l=32.83u b=0
XRbp2 rbp1 rbp2 vss rppd w=1u l=32.83u b=0
XRbp3 rbp2 rbp3 vss rppd w=1u l=32.83u b=0
XRbp4 rbp3 yp vss rppd w=1u l=32.83u b=0
XRbn1 v0n rbn1 vss rppd w=1u l=32.83u b=0
XRbn2 rbn1 rbn2 vss rppd w=1u l=32.83u b=0
XRbn3 rbn2 rbn3 vss rppd w=1u l=32.83u b=0
XRbn4 rbn3 yn vss rppd w=1u l=32.83u b=0
.ends qct_sum
