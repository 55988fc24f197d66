* qct_sum: passive sum at the comparator input, y = g2 x2 + g0 v0
.subckt qct_sum xp xn v0p v0n yp yn vss
* Ra/Rb = g0/g2 = 0.176 comes from the fit of the per-path responses on
* transistors at tt (make fit, doc/loop.md), which absorbs the OTAs' lag.
* Ra + Rb = 40 kohm a side loads OTA2 lightly, and Ra||Rb = 5.1 kohm lets the
* comparator's kickback settle.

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
