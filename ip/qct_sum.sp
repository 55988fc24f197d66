* qct_sum: passive summing network at the comparator input (direct path, k0).
*   y = g2 x2 + g0 v0,  g2 = Rb/(Ra+Rb),  g0 = Ra/(Ra+Rb)
* The top level drives v0 from a DAC slice fed with the inverted bit, so the
* direct path enters as y = g2 x2 - g0 v (architecture.md, Loop).
* Ra/Rb = g0/g2 = 0.179 from the fit of the per-path pulse responses simulated
* on transistors at tt (make fit: tools/impulse.py --paths, tools/loop.py fit;
* doc/loop.md), which absorbs the OTAs' lag; the ideal-loop scaling alone
* gave 0.140 (g0/g2 = 2 G2 k0/k2, G2 = 0.08 V per unit).
* Ra + Rb = 40 kOhm per side: it loads OTA2 lightly (40 k against the
* integrating capacitor's 2 pF at 40 MHz) and keeps the comparator's source
* impedance (Ra||Rb = 5.2 kOhm) low enough for its kickback to settle.
* rppd from the kit model (r3_cmc with heads): R(w=1u) = 256.9 ohm/um x l + 70 ohm
* at typical (ngspice .op of a bare rppd at 27 C); w = 1u for matching.
* Rb is four equal segments so that Ra and Rb can be interleaved in layout.
* Ports: xp xn (second integrator output), v0p v0n (direct-path DAC),
*        yp yn (comparator input), vss (resistor body).
.subckt qct_sum xp xn v0p v0n yp yn vss
* Ra: 6.08 kOhm = 256.9 x 23.40u + 70
XRap xp yp vss rppd w=1u l=23.40u b=0
XRan xn yn vss rppd w=1u l=23.40u b=0
* Rb: 33.92 kOhm (the fit): 4 x (256.9 x 32.73u + 70) = 33.91 kOhm
XRbp1 v0p rbp1 vss rppd w=1u l=32.73u b=0
XRbp2 rbp1 rbp2 vss rppd w=1u l=32.73u b=0
XRbp3 rbp2 rbp3 vss rppd w=1u l=32.73u b=0
XRbp4 rbp3 yp vss rppd w=1u l=32.73u b=0
XRbn1 v0n rbn1 vss rppd w=1u l=32.73u b=0
XRbn2 rbn1 rbn2 vss rppd w=1u l=32.73u b=0
XRbn3 rbn2 rbn3 vss rppd w=1u l=32.73u b=0
XRbn4 rbn3 yn vss rppd w=1u l=32.73u b=0
.ends qct_sum
