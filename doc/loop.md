# Loop coefficients: scaling and fit

## Ideal loop and state scaling (model)

`python3 tools/loop.py pulse` gives the ideal loop's sampled pulse response
l = 0, 2, 3, 4, 5, 6, 7 for tau = 0.5 (k0 = 0.875, k1 = 2.0, k2 = 1).
`python3 tools/loop.py scale` (ideal loop, exact discrete-time equivalent,
65,536 cycles; -6 dBFS sines at bins 3, 9 and 31 of 4096 and DC +-0.4 FS, each
from both start bits) gives the normalised state peaks x1 2.737 and x2 5.067
and, for x1 and x2 held to +-0.4 V differential (+-0.2 V a side) with
Rin1 = Rd1 = 20 kOhm, C2 = 2 pF, Ra + Rb = 40 kOhm:
C1 4.276 pF, R21 23.14 kOhm, Rd2 39.58 kOhm, Ra 4.856 kOhm, Rb 35.14 kOhm.
The circuit was first sized from a quicker estimate of the same scaling
(C1 4.46 pF, R21 21.9 kOhm, Rd2 39.1 kOhm, Ra 4.9 kOhm, Rb 35.1 kOhm); C1 and
R21 were kept, and the trim search and the fit below take up the difference.

The ideal loop's SNDR at -6 dBFS and 87.890625 kHz (model, `tools/sndr.py
--ideal --amp 0.5 --fin 87890.625`) is 69.35 dB over 65,536 cycles after 256
(`--skip 256 --n 65536`) and 71.29 dB on the sine bench's own record, 4,096
cycles after 64 with the first rising edge at 10 ns (`--skip 64 --n 4096
--t0 10e-9`). A 4,096-cycle figure depends on the cycle at which the record
starts, which is why the transistor sine prints it beside the ideal loop's.

## Fit of the per-path responses (schematic, design review R2)

The OTAs delay the k1 and k2 paths and not the direct path, so no single tau
absorbs them. `make fit` runs `tools/impulse.py --paths` at tt (27 C, 1.2 V,
trim codes of trimset 0): each DAC slice gets a flip-flop of its own, one path
at a time is flipped, and the comparator input is sampled 50 ps before each
rising edge; `tools/loop.py fit` then solves Rd2 and Ra/Rb (Ra + Rb kept) by
least squares so that h1 + h2 + h0 is proportional to 2, 3, 4, 5, 6, 7.

Run of this record: `make fit RD2=36.67e3 RA=6.08e3 RB=33.92e3` at tt,
schematic, trim codes 3 and 3, on the blocks of commit 5ebc5ed (the quiet first
integrator, Rin1 = Rd1 = 5.6 kOhm) with Rd2, Ra and Rb at their values before
this fit. Per unit DAC step at the comparator input:

| n | h1 (DAC1, both integrators) | h2 (DAC2, int2) | h0 (direct) |
|---|---|---|---|
| 1 | 0.003040 | 0.097800 | 0.148470 |
| 2 | 0.097870 | 0.279300 | -0.002030 |
| 3 | 0.232490 | 0.279000 | -0.002760 |
| 4 | 0.367490 | 0.278750 | -0.003440 |
| 5 | 0.502220 | 0.278500 | -0.004120 |
| 6 | 0.636850 | 0.278350 | -0.004810 |

Result: Rd2 33.51 kOhm, Ra 6.39 kOhm, Rb 33.61 kOhm (from 36.67, 6.08 and
33.92), residual of the fit 0.016 % rms. Those values, less the DAC switch's
28 ohm in Rd2, are in ip/qct_int2.sp and ip/qct_sum.sp. Against the ideal
loop's paths (h1 = 0.125, 1.125, 2.125 ... times k2; h2 = 0.5, 1, 1 ... times
k1; h0 = k0 at n = 1), the transistor paths arrive late: h1[1] is under a fifth of
its ideal share and h2[1] 0.35 of its steady value against 0.5, which is the OTA
lag that the fit absorbs. Earlier fits: Rd2 36.67, Ra 6.08, Rb 33.92 kOhm on
the first cut (commit ff5d4dd), and Rd2 34.6, Ra 6.45, Rb 33.55 kOhm on its
first OTA.
