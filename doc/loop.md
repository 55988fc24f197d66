# Loop coefficients and loop figures

The loop is the continuous-time loop of the datasheet (section Excess loop
delay), L(s) = -(k0 + k1/(sT) + k2/(sT)^2) with k0 = 0.875, k1 = 2.0 and
k2 = 1, driven by a DAC pulse that starts half a clock after the decision.
tools/loop.py simulates it, scales its states and fits the circuit's
resistors to it. The benches measure the transistors against it through the
figures defined below.

## Ideal loop (model)

Time s is counted in clock periods, with rising edges at s = n. The input u,
the DAC level v and the bit b are in FS units, v = +-1:

    dx1/ds = u - v,   dx2/ds = k2 x1 - k1 v,   y = x2 - k0 v,   b[n] = sign(y(n))

The bit decided at edge n drives the DAC over [n + tau, n + 1 + tau), with
tau = 0.5, and y = 0 decides +1. The comparator input at edge n after one unit
DAC pulse, with its sign turned, is the sampled pulse response

    l[1] = k0 + k1/2 + k2/8,   l[n] = k1 + (n - 1) k2  (n >= 2)

which is 0, 2, 3, 4, 5, 6, 7 for the ideal coefficients (`python3
tools/loop.py pulse`), so L(z) = (2z - 1)/(z - 1)^2 and NTF = (1 - z^-1)^2.

In the resonator mode, the product's default, Rg feeds x2 back into the first
integrator beside the DAC, and

    dx1/ds = u - v - g x2,   g = (2 pi f0 T)^2 for k2 = 1

which moves the NTF zeros from DC to +-f0. g = 8.032e-4 puts them at
312.5 kHz/sqrt(3) = 180.42 kHz (loop.G_NOMINAL), and g = 0 is the textbook
loop. Only the product g k2 = (w0 T)^2 is fixed by the circuit, since an
overall gain of k0, k1 and k2 with g divided by it leaves every bit alone.
With w^2 = g k2, S(t) = sin(w t)/w and R(t) = (1 - cos w t)/w^2 the pulse
response becomes

    l[1] = k0 + k1 S(1/2) + k2 R(1/2)
    l[n] = k1 (S(n - 1/2) - S(n - 3/2)) + k2 (R(n - 1/2) - R(n - 3/2))   (n >= 2)

and l[40] reads 32.43 with g nominal, 41 for the textbook loop and 50.79
with g of the wrong sign (S and R then hyperbolic). l[1..6] of the ideal
resonator loop (`python3 tools/loop.py pulse --g 8.032e-4`) lies 0.53 % low at
l[6], and 0.187 % rms off 2, 3 ... 7 after the loop-response figure's fitted
gain (model, tools/loopresp.py's fit on those six values).

The simulation is the loop's exact discrete-time equivalent. Within each
period v holds the previous bit until tau and the new bit after it, and the
input enters through its exact single and double integrals over the period:
analytic for a sine, linear between samples for a sampled input. With g the
period map is the matrix exponential of the 2x2 system, exp(A t) = C I + S A
with A = [[0, -g], [k2, 0]] and C(t) = cos(w t), which gives the DAC's two
pieces in closed form. The input's share, its integral through exp(A (1 - s))
over the period, is taken by 12-point Gauss-Legendre quadrature, which is
exact within rounding for any tone below half the clock rate (tests/test_loop.py
compares it with the closed form of a sine, and the whole loop with a
Runge-Kutta integration). g = 0 keeps the textbook arithmetic, so the
textbook figures are unchanged to the last bit. The DAC holds
+1 before the first edge unless another start bit is given. Many loops,
each with its own start states and coefficients, are stepped together as
rows of arrays. One row gives exactly the bits of the single loop.

In the circuit (differential volts, the DAC's +-0.5 V being 1 FS unit) the
normalised states are x1 = -0.5 a1 x1n and x2 = 0.5 a1 c1 x2n / k2, with a1
and c1 as defined in the datasheet.

## State scaling (model)

`python3 tools/loop.py scale` (ideal loop, 65,536 cycles; -6 dBFS sines at
bins 3, 9 and 31 of 4096 and DC +-0.4 FS, each from both start bits) gives
the normalised state peaks x1 2.737 and x2 5.067 and, for x1 and x2 held to
+-0.4 V differential (+-0.2 V a side) with Rin1 = Rd1 = 20 kOhm, C2 = 2 pF,
Ra + Rb = 40 kOhm: C1 4.276 pF, R21 23.14 kOhm, Rd2 39.58 kOhm, Ra 4.856 kOhm,
Rb 35.14 kOhm. The peaks are taken on 32 points a period. The circuit was
first sized from a quicker estimate of the same scaling (C1 4.46 pF, R21
21.9 kOhm, Rd2 39.1 kOhm, Ra 4.9 kOhm, Rb 35.1 kOhm); C1 and R21 were kept,
and the trim search and the fit below take up the difference.

## SNDR

tools/sndr.py reads a record of N samples under a periodic Hann window. The
input tone must be coherent, within 0.001 bin of fin = k fs/N. The signal is
bins k_in - 2 to k_in + 2. Noise and distortion are all the other bins from 3
to floor(N / (2 OSR)), the band edge included. Bins 0 to 2 hold the window's
DC and are left out. The third harmonic is the power of the five bins about 3 k_in
against the signal's five, in dBc, and must lie in the band. An averaged
figure is taken on the mean of the records' power spectra, as the model bench
does over its four noise seeds.

The ideal loop's SNDR at -6 dBFS and 87.890625 kHz (model, `tools/sndr.py
--ideal --amp 0.5 --fin 87890.625`) is 69.35 dB over 65,536 cycles after 256
(`--skip 256 --n 65536`) and 71.29 dB on the sine bench's own record, 4,096
cycles after 64 with the first rising edge at 10 ns (`--skip 64 --n 4096
--t0 10e-9`). Both start from zero states. In the resonator mode (`--g
8.032e-4`) the same records read 73.00 and 75.27 dB.

Over twelve perturbed starts (below) the mean spectrum reads 73.64 dB with g
nominal and 69.50 dB without it (73.31 to 73.55 and 69.43 to 69.46 dB with
seeds 2, 3 and 4). Over 64 starts the resonator loop reads as follows against
g (model, tests/test_loop.py):

| g / nominal | 0.6 | 0.75 | 1.0 | 1.1 | 1.3 | 1.5 |
|---|---|---|---|---|---|---|
| SNDR, dB | 72.48 | 73.00 | 73.36 | 73.42 | 73.17 | 72.60 |

so SNDR stays within 0.5 dB of its best for g from 0.75 to 1.3 of nominal
(f0 within -13 and +14 %) and loses 0.94 and 0.82 dB at 0.6 and 1.5. Twelve
starts are too few for that window: with seed 1 they put g at 0.75 of
nominal 0.72 dB below g at nominal.

## Perturbed starts

A figure of the ideal loop that is compared with another loop, or with the
transistors, is taken over many records that start from perturbed states.
Each start draws x1 and x2 (normalised, FS units) uniformly within +-0.01
from numpy's default_rng with seed 1: the first draws give x1 of every
start, the next ones x2. The start bit stays +1 and the input is unchanged, so
every record sees the same input on the same edges. A record of 4,096 cycles
is then a draw of its own.

On the sine bench's record, 200 starts give the ideal loop a median SNDR of
69.34 dB with 5 to 95 % points of 66.55 and 72.33 dB, and a third harmonic of
-72.94 dBc (-77.75 to -69.12 dBc). The unperturbed record's 71.29 dB is one
draw near the top of that range (model, `tools/sndr.py --ideal --amp 0.5
--fin 87890.625 --skip 64 --n 4096 --t0 10e-9 --starts 200`). Percentiles are
linear between order statistics. The resonator loop (the same with `--g
8.032e-4`) reads a median of 74.08 dB (71.04 to 76.96 dB) and a third harmonic
of -79.60 dBc (-83.96 to -74.17 dBc) on that record.

## Sine bench

benches/sine_post.py reads the modulator's bits at the rising edges
t0 + k T, k = skip .. skip + n - 1, as the document Measurements describes
(section Reading the bits). The transient is
noiseless, so sndr_db holds quantisation noise and distortion only. The ideal
loop's figures are taken on the same input, skip and record length, in the
resonator mode in which the bench runs (g nominal; `--g 0` gives the textbook
loop's).

| figure | meaning |
|---|---|
| sndr_db | SNDR of the transistors' bits |
| h3_dbc | third harmonic of the transistors' bits |
| h2_dbc | second harmonic of the transistors' bits |
| ideal_db | SNDR of the ideal loop from zero states |
| ideal_sndr_median_db, ideal_sndr_p05_db, ideal_sndr_p95_db | median, 5 and 95 % points of the ideal loop's SNDR over 200 perturbed starts |
| ideal_h3_median_dbc, ideal_h3_p05_dbc, ideal_h3_p95_dbc | the same for its third harmonic |
| ideal_h2_median_dbc, ideal_h2_p05_dbc, ideal_h2_p95_dbc | the same for its second harmonic |

## Loop response (impulse bench)

tools/impulse.py first runs the trim search (tools/trim.py) at 27 C and 1.2 V
with the corner's models. Its codes must equal those of benches/trim.inc for
the corner's trimset, or the bench fails. Two open-loop transients at those
codes then feed all three DACs through one flip-flop with the decisions
1, 0, 0, 1 repeated. Their running sum swings 1, 0, -1, 0, so the second
integrator does not ramp away. The two runs differ in decision 25 only, low
in the first (y0) and high in the second (y1). The references are reduced to
vcm +- 25 mV, so that every stage stays linear, and the DAC's differential
level (step) is 50 mV. The comparator input is sampled 50 ps before each
rising edge n = 1..6 after the flipped decision, ahead of the comparator's
kickback.

    l[n] = -(y1[n] - y0[n]) / (2 step),   n = 1..6
    g = argmin over g >= 0 of sum(((g l[n] - t[n]) / t[n])^2),   t = 2, 3, 4, 5, 6, 7
    err_pct = 100 sqrt(mean(((g l[n] - t[n]) / t[n])^2))

The gain is held non-negative, so a loop of the wrong polarity gets g = 0
and reads 100 %. The same figure at trim codes 3 and 3 is printed as
untrimmed_pct.

## Loop shape (impulse bench)

SNDR of the single-bit loop is one-sided in l[1], so an rms error within the
impulse row's 5 % can cost more than a decibel. The impulse bench therefore
fits k0, k1 and k2 of the ideal loop to the corner's l[1..6] by unweighted
least squares on the path sums above. k0 takes up l[1] exactly, and k1 and k2
are the straight line through l[2..6]. The single-bit loop ignores an overall
positive gain, so the k's are fitted to l directly and printed scaled by g,
where they read beside 0.875, 2 and 1. A fit with any k not positive prints
a line without figures, so the shape row reads as not measured, which fails
it, while the bench's loop-response figures stand (a flipped loop then fails
the impulse row, as its planted fault needs).

In the resonator mode the fit holds the corner's own resonance: f0 from
benches/f0.sp at the corner under test (tools/model_bench.py's resonance, mode
high) gives g k2 = (2 pi f0 T)^2, the k's are fitted with it by the same least
squares (they still enter linearly), and the fitted loop's g is
(2 pi f0 T)^2 / k2 after the scaling by the gain. The bench prints g and
resonance_khz beside the k's. Without a resonance (the f0 bench fails) the
shape row reads as not measured and the loop-response figures stand.

The fitted loop and the ideal loop then run from the same 64 perturbed
starts on the model bench's tone: -6 dBFS at 87.890625 kHz, first edge at
s = 0, 65,536 cycles after 256 of settling. The ideal loop has the nominal
k's and, in the resonator mode, g nominal. Each figure is the SNDR of the
mean spectrum of its 64 records, and

    shape_loss_db = ideal_sndr_db - shape_sndr_db

which the project's row shape_loss holds to at most 0.3 dB at every corner.
A negative loss means that the fitted shape reads better than the ideal
loop. The bench prints the coefficients on one line for the reader and as
k0, k1 and k2 beside the three figures.

Ideal loops of known shape (model, `python3 tools/sndr.py --fin 87890.625
--shape K0 K1 K2`):

| k0, k1, k2 | shape_sndr_db | shape_loss_db |
|---|---|---|
| 0.875, 2.0, 1.0 | 69.489 | 0.000 |
| 0.874125, 2.0, 1.0 (k0 0.1 % low) | 69.478 | 0.011 |
| 0.9975, 2.0, 1.0 (k0 14 % high) | 69.695 | -0.207 |
| 0.7525, 2.0, 1.0 (k0 14 % low) | 68.285 | 1.204 |
| 0.75, 2.046, 0.999 | 67.930 | 1.558 |
| 0.75, 2.07, 1.0 | 67.537 | 1.951 |

With seeds 2, 3 and 4 in place of 1 (hand runs of the same function), the
ideal loop reads 69.43 to 69.55 dB and the last shape's loss 1.70 to
1.85 dB.

In the resonator mode (model, `python3 tools/sndr.py --fin 87890.625 --g
8.032e-4 --shape K0 K1 K2 --shape-g G`, G the shape's own g) the ideal loop
reads 73.356 dB:

| k0, k1, k2 | g / nominal | shape_sndr_db | shape_loss_db |
|---|---|---|---|
| 0.875, 2.0, 1.0 | 1 | 73.356 | 0.000 |
| 0.9975, 2.0, 1.0 (k0 14 % high) | 1 | 73.685 | -0.329 |
| 0.75, 2.046, 0.999 | 1/0.999 | 71.462 | 1.894 |
| 0.875, 2.0, 1.0 | 2 | 70.397 | 2.960 |
| 0.875, 2.0, 1.0 | 0 (textbook) | 69.489 | 3.868 |
| 0.875, 2.0, 1.0 | -1 (wrong sign) | 65.359 | 7.998 |

At tt, the transistors' l[1..6] (first integrator extracted, `signoff sim
signoff/quillct.toml impulse --corner tt` on the tree after commit 3365e96)
fit k0 0.8674, k1 2.0087 and k2 0.9972. The ideal loop of that shape reads
69.53 dB against the ideal loop's 69.49 dB, a loss of -0.044 dB. The run took
2.4 minutes, of which the two sets of 64 records took about two seconds.

In the resonator mode at tt (schematic first integrator, `python3
tools/impulse.py --corner tt` on 6fca4d4, 27 C, 1.2 V) l[1..6] read an error of
0.485 % and, with the measured f0 of 184.32 kHz, fit k0 0.8942, k1 2.0018 and
k2 1.0003, g 8.380e-4. The ideal loop of that shape reads 73.69 dB against the
ideal resonator loop's 73.36 dB, a loss of -0.333 dB. The run took 2.8
minutes, the f0 bench about 4 seconds of it.

## Fit of the per-path responses (schematic, design review R2)

The OTAs delay the k1 and k2 paths and not the direct path, so no single tau
absorbs them. `make fit` runs `tools/impulse.py --paths` at tt (27 C, 1.2 V,
trim codes of trimset 0): each DAC slice gets a flip-flop of its own, one path
at a time is flipped, and the comparator input is sampled 50 ps before each
rising edge. `tools/loop.py fit` then solves Rd2 and Ra/Rb (Ra + Rb kept) by
least squares with relative weights, so that h1 + h2 + h0 is proportional to
2, 3, 4, 5, 6, 7. h1 (DAC1 through both integrators) scales as g2, h2 (DAC2
through int2) as g2/Rd2 and h0 (the direct path) as g0.

Run of this record: `make fit RD2=34.45e3 RA=6.08e3 RB=33.92e3` at tt,
schematic, trim codes 3 and 3, on the blocks of the tree after commit 0c9e4b7
with the DAC slices' dummy switches, OTA1's 6 pF, the re-centred C1 unit and
OTA2's 1.0 pF (doc/failures.md, Loop shape and distortion at the cold corner),
Rd2, Ra and Rb at the values of the fit before it. Per unit DAC step at the comparator
input:

| n | h1 (DAC1, both integrators) | h2 (DAC2, int2) | h0 (direct) |
|---|---|---|---|
| 1 | 0.005780 | 0.120750 | 0.149160 |
| 2 | 0.110770 | 0.302170 | -0.002360 |
| 3 | 0.248030 | 0.301720 | -0.003210 |
| 4 | 0.385150 | 0.301420 | -0.004040 |
| 5 | 0.521980 | 0.301140 | -0.004860 |
| 6 | 0.658680 | 0.300960 | -0.005680 |

Result: Rd2 34.79 kOhm, Ra 5.99 kOhm, Rb 34.01 kOhm, residual of the fit
0.013 % rms. Those values, less the DAC switch's 28 ohm in Rd2, are in
ip/qct_int2.sp and ip/qct_sum.sp. Against the ideal loop's paths (h1 = 0.125,
1.125, 2.125 ... times k2; h2 = 0.5, 1, 1 ... times k1; h0 = k0 at n = 1), the
transistor paths arrive late: h1[1] is a third of its ideal share and
h2[1] 0.40 of its steady value against 0.5, which is the OTA lag that the fit
absorbs. Earlier fits: Rd2 33.51, Ra 6.39, Rb 33.61 kOhm before the dummy
switches, when the DAC slices' late step at the reduced references was part of
the lag that the fit absorbed (commit 5ebc5ed); Rd2 36.67, Ra 6.08,
Rb 33.92 kOhm on the first cut (commit ff5d4dd), and Rd2 34.6, Ra 6.45, Rb
33.55 kOhm on its first OTA.
