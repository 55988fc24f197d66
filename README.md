# quillct

quillct is a second-order, single-bit continuous-time delta-sigma modulator
for IHP SG13G2: 40 MS/s, oversampling ratio 64, a 312.5 kHz band, at least
68 dB SNDR at -6 dBFS, from -40 to 125 C and 1.08 to 1.32 V, at most 4.4 mW.
It is the measurement channel of a motor-drive and current-sense chip.

Its point is the excess loop delay. The comparator decides on the rising
clock edge and a flip-flop retimes the bit on the falling edge, so the DAC
acts half a clock late at every corner; a passive direct path around the
quantizer (k0 = 0.875, with k1 = 2.0 and k2 = 1) restores the ideal loop
L(z) = (2z - 1)/(z - 1)^2, NTF = (1 - z^-1)^2.

## Block diagram

```
            +------------- qct_int1 -------------+   +------------- qct_int2 -------------+
 inp/inn -->| Rin1 -->(-)                        |   | R21 -->(-)                         |
 (50 ohm)   |         OTA1 ==C1 bank (t1_2:0)==> |-x1|         OTA2 ==C2 bank (t2_2:0)==> |-x2--+
            | Rd1 -->(+)   CMFB                  |   | Rd2 -->(+)  CMFB                   |     |
            |  ^ DAC1 (q)                        |   |  ^ DAC2 (qb)                       |     |
            +--|---------------------------------+   +--|---------------------------------+     |
               |                                        |                  qct_sum: Ra     |
               |                                        |     DAC0 (qb) --Rb--+--Ra--------+
               |                                        |        ^            | y
               |                                        |        |            v
               +--------------- q/qb ------------------+--------+-- qct_ff <-- qct_cmp
                                                                  (falling)    (rising)
 ck --> qct_clk --> clk (comparator and flip-flop)          q --> qct_obuf --> out/outb (1 pF)
 qct_bias (constant gm, start-up) --> 10 uA to each OTA and CMFB
```

Loop equations (differential volts; v = +-0.5 V is the bit on the DACs):

    dx1/dt = -(u - v)/(Rin1 C1),  dx2/dt = -(x1/R21 + v/Rd2)/C2,  y = g2 x2 - g0 v
    k2 : k1 : k0 = g2 c1 a1 : g2 a2 : g0,  a1 = T/(Rin1 C1), c1 = T/(R21 C2), a2 = T/(Rd2 C2)

## Results

RESULTS_TABLE

## Set-up on a fresh machine

Two commands, from the repository's root (ngspice 45, the IHP SG13G2 kit under
$PDK_ROOT and `signoff` are on the machine; Python's pytest and matplotlib are
installed by the first):

    bash .ci/run          # installs what the project uses, then passes the tests: make test
    make typical          # runs the modulator at typical and prints its figures

`make test` is the test command: the measurement and loop scripts' tests
(pytest), then `signoff run` on each configuration in signoff/, whole.

## signoff

The project needs `signoff`, its sign-off tool: it runs the benches at the
locked corners of signoff/quillct.limits.toml (a copy of the locked limits),
with mismatch where a row asks for it, and holds each figure to the
specification. Its last line is the verdict; only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
the one list of unmet rows and of parts not built yet.
