# Crossings and overload recovery

`make crossings` runs each block's shortest bench once at the crossings that
the specification's ranges allow beside the five locked corners, the dc bench
at three of them, and the overload-recovery bench at ss_cold and ff_hot. It is
not part of CI. Every run is a `signoff sim` of benches/crossings.toml, which
includes signoff/quillct.toml and adds the crossings as corners, so each bench
sees its models, temperature, supply and trim code exactly as CI would. The
make target prints every bench's figures and row verdicts and fails while any
bench fails or gives no figure.

The figures below come from one run of `make crossings` (every bench,
build/crossings) on the circuits, benches and trim table of commit 75ac6f7, on
23 December 2026. The first integrator is simulated as its drawn layout's
extraction (capacitance only, fingers merged,
build/extracted/qct_int1_merged.spice from `make layout`), every other block
as its schematic. The headroom bench holds leaf cells only and is schematic
throughout.

## Crossings

| crossing | process | supply | temperature | passives | trimset | trim codes (C1, C2) |
|---|---|---|---|---|---|---|
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs | 3 | 7, 6 |
| ss_bcs_hot | ss | 1.08 V | 125 C | bcs | 3 | 7, 6 |
| ff_wcs_hot | ff | 1.08 V | 125 C | wcs | 4 | 1, 0 |
| ff_wcs_cold | ff | 1.32 V | -40 C | wcs | 4 | 1, 0 |
| ff_cold_low | ff | 1.08 V | -40 C | bcs | 2 | 7, 6 |
| tt_low | tt | 1.08 V | 27 C | typ | 0 | 3, 3 |
| tt_high | tt | 1.32 V | 27 C | typ | 0 | 3, 3 |

The passives are swapped against the transistors in the first four, whose trim
codes come from benches/trim.inc for trimsets 3 and 4.

## Block benches

Each bench ran as `signoff sim benches/crossings.toml BENCH --corner
ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold,ff_cold_low,tt_low,tt_high`
(offset with `--samples 0`), its log in build/crossings/BENCH.log. The phase
margins are the worse of trim codes 0 and 7. The noise figure is a .noise
estimate of the loop filter with its DAC held in one state. The offset bench
ran without mismatch, so its figure is the systematic part only, while its
limit holds over 20 mismatch seeds.

| figure | limit or budget | ss_bcs_cold | ss_bcs_hot | ff_wcs_hot | ff_wcs_cold | ff_cold_low | tt_low | tt_high | met |
|---|---|---|---|---|---|---|---|---|---|
| pm.ota1_deg | >= 55 deg | 90.3 | 90.6 | 96.5 | 83.2 | 89.4 | 93.8 | 91.6 | yes |
| pm.cm1_deg | >= 55 deg | 65.0 | 61.3 | 70.1 | 76.5 | 65.3 | 67.9 | 70.4 | yes |
| pm.ota2_deg | >= 55 deg | 94.1 | 94.1 | 100.2 | 103.4 | 94.9 | 97.0 | 99.8 | yes |
| pm.cm2_deg | >= 55 deg | 64.7 | 66.7 | 72.8 | 71.1 | 64.1 | 68.5 | 69.0 | yes |
| headroom.headroom_mv | >= 50 mV | 108.1 | 56.0 | 75.2 | 197.3 | 162.1 | 138.6 | 138.7 | yes |
| noise.inband_uv | <= 16 uV | 9.88 | 13.42 | 14.52 | 10.71 | 9.88 | 11.90 | 11.81 | yes |
| impulse.err_pct | <= 5 % | 2.17 | 0.97 | 1.39 | 0.55 | 0.75 | 0.56 | 0.34 | yes |
| impulse.untrimmed_pct | printed | 9.58 | 7.82 | 9.24 | 8.07 | 8.03 | 0.56 | 0.34 | - |
| startup.t_us | <= 2 us | 0.070 | 0.068 | 0.053 | 0.039 | 0.049 | 0.059 | 0.045 | yes |
| offset.offset_mv, no mismatch | <= 6 mV (20 seeds) | 0.015 | 0.018 | 0.149 | 0.104 | 0.0066 | 0.037 | 0.109 | yes |

The lowest headroom, 56.0 mV at ss_bcs_hot, is OTA2's tail (xo2.xmt); at
ff_wcs_hot it is OTA1's load (xo1.xmla, 75.2 mV).

Every figure meets its limit. The first run of these benches, with the trim
table of commit 3072546, missed the loop-response row at both ff_wcs crossings
(6.05 and 5.25 %), and at ss_bcs the impulse bench's own search on the
extracted first integrator disagreed with the table, so it gave no figure. The
search had read the first integrator during its common-mode start transient
(doc/failures.md). It now steps its input after that transient, and the table
holds codes 1 and 7 for C1 at trimsets 4 and 3.

## DC input at three crossings

The dc bench (`signoff sim benches/crossings.toml dc --corner
ff_wcs_hot,ff_wcs_cold,ss_bcs_hot`, build/crossings/dc.log) ran at both ff_wcs
crossings, where the loop response had missed with the earlier trim table, and
at ss_bcs_hot, which has the lowest headroom and common-mode margin of the
crossings. Its figure is the triangular-window bitstream mean over 256 cycles
after 64 against the input, limit 0.02 FS.

| crossing | din = -0.4 FS | din = +0.4 FS | met |
|---|---|---|---|
| ff_wcs_hot | 0.00032 | 0.00029 | yes |
| ff_wcs_cold | 0.00005 | 0.00005 | yes |
| ss_bcs_hot | 0.0021 | 0.0014 | yes |

## Overload recovery

benches/overload.sp runs the whole modulator (qct_top in benches/fixture.inc)
from both integrators at full swing of one sign: each p output starts 50 mV
below vdd and each n output 50 mV above ground (xstart = +1), or the reverse
(xstart = -1). The OTA inputs settle where the operating point puts them, so
each integrating capacitor holds the charge of a saturated integrator. The
DC input is +-0.4 FS. benches/overload_post.py reads 320 bits from the first
rising edge and prints err, the triangular-window mean over 256 cycles after a
recovery time of 64 cycles against the input, and recovery_cycles, the first
cycle from which every 64-cycle triangular-window mean stays within 0.02 FS of
the input. The deck prints the cycle at which each state first crosses zero.
The row, err at most 0.02 FS, is one of benches/crossings.toml and not a locked
row.

Run: `signoff sim benches/crossings.toml overload --corner ss_cold,ff_hot`
(build/crossings/overload.log), four runs at each corner.

| corner | din | xstart | err (FS) | recovery_cycles | x1 first zero (cycles) | x2 first zero (cycles) | met |
|---|---|---|---|---|---|---|---|
| ss_cold | -0.4 | -1 | 0.00068 | 1 | 5.4 | 0.04 | yes |
| ss_cold | -0.4 | +1 | 0.00056 | 0 | 9.6 | 0.93 | yes |
| ss_cold | +0.4 | -1 | 0.00017 | 4 | 14.8 | 0.04 | yes |
| ss_cold | +0.4 | +1 | 0.00017 | 0 | 3.8 | 0.95 | yes |
| ff_hot | -0.4 | -1 | 0.00080 | 1 | 5.5 | 0.02 | yes |
| ff_hot | -0.4 | +1 | 0.00092 | 0 | 11.8 | 0.81 | yes |
| ff_hot | +0.4 | -1 | 0.00032 | 5 | 15.5 | 0.02 | yes |
| ff_hot | +0.4 | +1 | 0.00032 | 0 | 3.6 | 0.83 | yes |

The first integrator crosses zero within 16 cycles in every run. The second
crosses zero within one cycle, because its capacitors start with little
charge. In a hand run of the deck at ss_cold (schematic first integrator,
xstart = -1) the operating point left 0.6 to 0.7 V across the first
integrator's capacitors but 0.12 V and 0.07 V across the second's, whose
virtual grounds sit near its outputs, pulled there by x1 through R21. Note that
a 64-cycle triangle weights its first and last cycles by 1/1056 of the whole,
so a disturbance of a few cycles at the start of the record does not reach
0.02 FS and reads as a recovery of 0 cycles.

## Sine at ss_hot

The transistor sine at ss_hot (`signoff sim signoff/quillct.toml sine --corner
ss_hot -j 1`, build/crossings/sine_ss_hot, 62 minutes on one core) ran on the
schematic of commit 5ebc5ed, before the first integrator was drawn, with its
estimated wire loads. It read 70.19 dB SNDR against 71.29 dB for the ideal
loop on the same input and record, and 2.96 mW. The second and third
harmonics, read from the run's out.txt with tools/bitwave.py and the in-band
power of tools/sndr.py's sndr_parts at 2 fin and 3 fin against fin (five bins
each), are -77.0 dBc and -74.7 dBc. On the same record the ideal loop itself
reads -84.6 dBc and -73.7 dBc in those bins, so the third harmonic lies at the
record's quantisation noise. The transient is noiseless, so the SNDR holds
quantisation noise and distortion only.

## After the cold-corner redesign

The DAC slices' dummy switches, OTA1's 6 pF with its tail mirror at L 1u, the
re-centred C1 unit and OTA2's 1.0 pF with its loads at L 0.5u (doc/failures.md,
Loop shape and distortion at the cold corner) were run again at the four
crossings at ss or -40 C: `signoff sim benches/crossings.toml BENCH --corner
ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_cold_low -j 4` on the circuits of commit
763440d (offset with `--samples 0`), first integrator extracted, 25 December
2026. The crossings at 125 C with fast transistors and at tt were not run
again. The startup deck then had no decoupling at the reference pins, which
it gained in the next commit (doc/failures.md); at the five locked corners it
reads the same with it.

| figure | limit or budget | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_cold_low | met |
|---|---|---|---|---|---|---|
| pm.ota1_deg | >= 55 deg | 72.7 | 73.2 | 72.6 | 71.7 | yes |
| pm.cm1_deg | >= 55 deg | 68.2 | 65.6 | 78.5 | 68.4 | yes |
| pm.ota2_deg | >= 55 deg | 84.4 | 84.5 | 92.5 | 84.3 | yes |
| pm.cm2_deg | >= 55 deg | 78.0 | 79.1 | 84.0 | 78.1 | yes |
| headroom.headroom_mv | >= 50 mV | 106.1 | 53.9 | 197.2 | 163.1 | yes |
| noise.inband_uv | <= 16 uV | 9.91 | 13.47 | 10.73 | 9.90 | yes |
| impulse.err_pct | <= 5 % | no figure | no figure | 0.38 | 0.69 | open at ss_bcs |
| impulse.shape_loss_db | <= 0.3 dB | no figure | no figure | 0.160 | 0.019 | - |
| startup.t_us | <= 2 us | 0.070 | 0.068 | 0.039 | 0.049 | yes |
| offset.offset_mv, no mismatch | <= 6 mV (20 seeds) | 0.078 | 0.041 | 0.0053 | 0.024 | yes |

The lowest headroom, 53.9 mV at ss_bcs_hot, is OTA2's tail (xo2.xmt), 56.0 mV
before. At both ss_bcs crossings the impulse bench gave no figure: its own
trim search on the extracted first integrator chose C1 code 6 (-2.4 %),
while benches/trim.inc, whose search runs on the schematic, holds code 7
(+2.6 %) for trimset 3. The drawn integrator reads about 1.6 % more RC there
than its schematic, which takes trimset 3 across the half-step between the
codes. The table's search does not read the extraction; this stays open
(signoff/pending, crossing_trim_ss_bcs).

## Resonator mode

With Rg and its mode switch in the first integrator and the summing network's
cross arms, the block benches ran again at all seven crossings in the
resonator mode (mode high, the default of every deck): `make crossings
CROSS_RUNS="f0 pm headroom noise startup offset modeswitch" CROSS_JOBS=2`
on the circuits and benches of commit a96b7d0, 25 December 2026, first
integrator extracted. The impulse and dc benches were not run again at the
crossings.

| figure | limit or budget | ss_bcs_cold | ss_bcs_hot | ff_wcs_hot | ff_wcs_cold | ff_cold_low | tt_low | tt_high | met |
|---|---|---|---|---|---|---|---|---|---|
| f0.f0_khz | 156.9 to 203.9 kHz | 184.45 | 178.57 | 178.19 | 185.63 | 185.44 | 183.15 | 184.40 | yes |
| pm.ota1_deg | >= 55 deg | 72.9 | 73.3 | 79.2 | 72.8 | 71.9 | 76.6 | 75.0 | yes |
| pm.cm1_deg | >= 55 deg | 68.0 | 65.4 | 73.4 | 78.2 | 68.1 | 70.9 | 73.1 | yes |
| pm.ota2_deg | >= 55 deg | 84.5 | 84.7 | 90.6 | 92.6 | 84.5 | 87.5 | 89.6 | yes |
| pm.cm2_deg | >= 55 deg | 78.1 | 79.2 | 83.9 | 83.9 | 78.1 | 80.9 | 81.8 | yes |
| headroom.headroom_mv | >= 50 mV | 106.1 | 53.9 | 75.1 | 197.2 | 163.2 | 138.7 | 137.3 | yes |
| noise.inband_uv | <= 16 uV | 9.92 | 13.49 | 14.58 | 10.74 | 9.91 | 11.94 | 11.86 | yes |
| startup.t_us | <= 2 us | 0.070 | 0.068 | 0.053 | 0.039 | 0.049 | 0.059 | 0.045 | yes |
| offset.offset_mv, no mismatch | <= 6 mV (20 seeds) | 0.101 | 0.055 | 0.024 | 0.0054 | 0.028 | 0.040 | 0.0091 | yes |

The mode switch while the loop runs (benches/modeswitch.sp: textbook loop
for 64.5 cycles, then the mode pin raised) was run at tt and ss_cold at
+-0.4 FS in the same pass. The bitstream's 256-cycle window mean after the
switch lies 0.000048 to 0.000073 FS from the input, and every 64-cycle window
from the first edge after the switch is within 0.02 FS of it (0 cycles). x2's
mean moves by 4 to 24 mV when Rg comes in.

The overload bench ran again in the resonator mode on the same tree
(`signoff sim benches/crossings.toml overload --corner ss_cold,ff_hot -j
8`, build/crossings/overload.log, first integrator extracted):

| corner | din | xstart | err (FS) | recovery_cycles | x1 first zero (cycles) | x2 first zero (cycles) | met |
|---|---|---|---|---|---|---|---|
| ss_cold | -0.4 | -1 | 0.000073 | 0 | 4.8 | 0.04 | yes |
| ss_cold | -0.4 | +1 | 0.000048 | 4 | 14.3 | 0.04 | yes |
| ss_cold | +0.4 | -1 | 0.000048 | 1 | 12.1 | 0.04 | yes |
| ss_cold | +0.4 | +1 | 0.00017 | 0 | 4.9 | 0.04 | yes |
| ff_hot | -0.4 | -1 | 0.000048 | 0 | 3.6 | 0.02 | yes |
| ff_hot | -0.4 | +1 | 0.000073 | 4 | 14.4 | 0.02 | yes |
| ff_hot | +0.4 | -1 | 0.00019 | 2 | 12.6 | 0.02 | yes |
| ff_hot | +0.4 | +1 | 0.00019 | 0 | 4.7 | 0.02 | yes |

Every run recovers within 4 cycles, as the textbook loop did above, and every
DC error stays two orders of magnitude inside the row.
