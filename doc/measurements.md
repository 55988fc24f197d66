# Measurements

The benches and their scripts print each figure on a line of its own as
`name = value`, and signoff judges every value printed under a name. A script
that cannot compute a figure exits non-zero and prints no value for it. This
covers a missing or garbled file, a value that is not finite, an ngspice error
in the log, a non-zero exit of a simulator and a figure missing from a
simulation log. Times on the modulator's clock count from the first rising
edge at the clock pin, t0 = 10 ns, with the period T = 25 ns, so that edge k
lies at t0 + k T.

## Reading the bits

The transistor benches write their waveforms with ngspice's `wrdata`. The file
holds whitespace-separated columns, a time column and a value column for each
vector written, so `wrdata out.txt vo v(dinref)` gives t, vo, t, v(dinref).
It has no header, or one header line whose first word is `time` and which
names every column (ngspice's `wr_vecnames`). Every time column must equal the
first, and time must not decrease. Where ngspice writes one time point twice,
the later row is kept.

The flip-flop changes the bit after each falling edge, so the bit is read at
the rising edges from vo = v(out) - v(outb), interpolated linearly. A positive
sample is +1 and a negative one -1. A sample whose magnitude lies below 0.2
times the differential swing of a settled bit is undecided and fails the read,
so that no bit is guessed. The swing is the supply, because the output buffer
swings from rail to rail. An edge outside the record also fails the read.

## Triangular-window mean

A window of n bits after `skip` settling bits weighs bit k of the window by
w[k] = min(k + 1, n - k), k = 0 .. n - 1, and the mean is the weighted sum
divided by the sum of the weights, in FS. For n = 256 the weights rise 1, 2
... 128, hold 128 twice and fall back to 1. They are rectangles of n/2 and
n/2 + 1 bits convolved, so a pattern of period p with mean m reads close to m,
where a plain mean over part of a period would not. Every bit must be +1 or
-1, and the record must hold skip + n bits. tools/winmean.py reads a file of
+1 and -1 values, one a line.

## DC mean error

The dc bench (benches/dc.sp) holds the modulator at a DC input and
benches/dc_post.py reads the bits at edges 64 to 319, after 64 cycles of
settling. It prints

    err = abs(triangular-window mean of the 256 bits - din)

where din is the deck's node dinref, in FS, sampled at the same edges. dinref
must hold one value within 1 uV over the window.

## Model bench

tools/model_bench.py gives the model its parameters from transistor block
runs at the corner under test (datasheet, Real-number model) and then runs it
in Icarus on the following records.

| setting | value |
|---|---|
| tone | 0.5 FS (-6.02 dBFS) at 87.890625 kHz, 144 periods in the record |
| record | 65,536 cycles after 256 cycles of settling |
| noise | seeds 11, 23, 37 and 53, and one record without noise |
| modes | the resonator mode for every figure; the textbook loop (Rg 0) with the same four seeds for sndr_textbook_db |

The noise bench's in-band thermal power divided by the band's width (1.8 to
312.5 kHz) gives the model's white density, and its flicker power divided by
ln(312.5/1.8) gives the flicker coefficient of a density sf/f. The injected
noise then holds the same in-band powers as the .noise estimate.

| figure | definition |
|---|---|
| sndr_db | SNDR of the mean Hann spectrum of the four seeded records, with the bins of tools/sndr.py |
| sndr_textbook_db | the same for the textbook loop's four seeded records |
| resonance_khz | the transistors' resonance, f0 of benches/f0.sp at the corner under test |
| model_resonance_khz | the model's own resonance with its Rg |
| seed N: sndr_db | SNDR of one seeded record alone, printed for each seed |
| quantisation_db | SNDR of the record without noise |
| h3_dbc | third harmonic against the signal in the mean spectrum of the seeded records |
| h2_dbc | second harmonic against the signal in the same spectrum |
| h3_circuit_dbc | the circuit's own third harmonic, from the model's integrator errors, mean power over the four seeds |

The model's Rg puts its resonance at the transistors' f0:

    Rg = 1 / ((2 pi f0)^2 C1s R21 C2s),   C1s = RC1 / Rin1,   C2s = RC2 / R21

where RC1 and RC2 are the integrators' step responses. Those hold each OTA's
share beside its integrating capacitor, which the model's own OTA adds back
(3 to 5 % of it at f0); from the bare capacitors the model's resonance would
lie 2.7 to 5.3 % low. model_resonance_khz is the peak of |x2/u| of the
model's equations linearised about their balanced state with the DACs static,
as the f0 bench holds the transistors, over the same 400 points a decade read
by benches/f0_post.py's peak. The bench fails if it lies more than 1 % from f0.

The nine records run side by side, one vvp each. A record takes 2.2 minutes
of one core alone (the textbook loop with seed 11 on the ss run's parameters,
timed by hand), so the textbook loop's four add about 9 core-minutes to each
corner's run.

Hand runs outside signoff, with the schematic ip/ files at 27 C and 1.2 V
(`python3 tools/model_bench.py --corner tt` and `--corner ss`, on 4c904ad):

| figure | tt, typ passives | ss, wcs passives |
|---|---|---|
| sndr_db | 73.149 | 72.744 |
| sndr_textbook_db | 69.666 | 69.617 |
| quantisation_db | 73.271 | 73.029 |
| h2_dbc | -99.874 | -97.476 |
| h3_dbc | -83.976 | -83.789 |
| h3_circuit_dbc | -96.329 | -93.782 |
| resonance_khz (transistors) | 184.322 | 182.538 |
| model_resonance_khz | 183.724 | 181.963 |
| Rg, Mohm | 1.0887 | 1.0958 |
| wall time, minutes | 9.0 | 6.1 |

The tt run shared the machine with other work (nine records in 5.4 minutes,
the block runs 3.6); the ss run's records took 2.8 minutes.

For h3_circuit_dbc each seeded run writes, for every clock period, the mean
input u and the two integrators' errors eps1 and eps2, and the last 65,536
rows are taken. The tone must fall on a whole bin k of the record. Under a
periodic Hann window the phasors of u at bin k and of eps1 and eps2 at bin 3k
are taken, and eps2 is multiplied by j 2 pi (3 fin) Rin1 C1 to refer it to the
input through the first integrator. The seed's figure is
abs(eps1 + eps2)^2 / abs(u)^2, and h3_circuit_dbc is the mean of these power
ratios over the seeds, in dB.

## DAC delay by direction

The dacdelay bench (benches/dacdelay.sp) runs the whole modulator at a zero
DC input for 0.51 us with a largest step of 20 ps. The bit then changes at
nearly every falling edge, both ways in turn. benches/dacdelay_post.py takes
every falling edge of the clock pin ck after the first four at which q
changes, and reads each DAC slice's differential output v = vp - vn about it.
Times run from the clock pin's falling edge through vdd/2.

For an edge at te, v0 is the mean of v over te - 4 ns to te - 1 ns and v1
its mean over te + 7 ns to te + 10 ns. The area-equivalent delay is

    d = integral over te - 1 ns .. te + 10 ns of (ideal - v) dt / (v1 - v0)

where the ideal step jumps from v0 to v1 at te. It is the time of the ideal
step that delivers the same charge into the integrator's resistor, and it is
positive when the step is late, in either direction. A rising bit is q going
high.

| figure | definition |
|---|---|
| dacN_rise_ps, dacN_fall_ps | mean of d over the rising and the falling bits, dac1 int1's slice, dac2 int2's, dac0 the direct path's |
| dacN_skew_ps | dacN_rise_ps - dacN_fall_ps |
| skew_ps | the largest magnitude of dacN_skew_ps over the three slices (row dac_skew) |
| dacN_cross_rise_ps, dacN_cross_fall_ps, dacN_cross_skew_ps | the same for the time at which v crosses (v0 + v1)/2 |
| dacN_rise_spread_ps, dacN_fall_spread_ps | peak-to-peak of d over the edges of one direction |
| dacN_cm_rise_mvns, dacN_cm_fall_mvns | area of the common mode (vp + vn)/2 against its own ideal step, mV ns |
| q_vrefp_rise_fc, ... | charge that a transition draws from each reference pin beyond the steady currents before and after it, fC |
| ff_q_rise_ps, ff_qb_rise_ps, ... | the flip-flop's q and qb crossing vdd/2, for rising and falling bits |
| clk_fall_ps | the clk net's falling edge through vdd/2 |

The reference currents are the 50 ohm source resistors' currents less what
the 100 pF at each pin supplies, C times the pin's rise over the window.
Two rising and two falling bits are the least the script accepts, and q
must sit within a tenth of the supply of a rail in each settled window.

A delay that differs by direction by D adds D/T of a bit's area at every
transition of either sign, so the error follows the transition density, an
even function of the input, and appears as a second harmonic. The ideal loop
with that error reads about -75 dBc of second harmonic at D = 20.7 ps, -83
dBc at 10 ps and -88 dBc at 4 ps, at -6 dBFS.

## Resonance

The f0 bench (benches/f0.sp) holds the whole modulator with its clock pin low
and both references at vcm, so the bits rest and every DAC slice puts vcm on
both its outputs. The only loop left closed is that of the two integrators
through Rg. A bench-only servo, a 1e9 s low-pass that is open over the
sweep, moves the input's DC to hold x2 at 0, since with x2 fed back the wrong
way the two integrators would latch at the rails. An .ac sweep of 400 points
a decade from 10 kHz to 10 MHz takes x2 against the differential input u, and
benches/f0_post.py reads it. For two integrators closed through Rg

    1/(x2/u) = (w^2 - s w0^2)/K,   s = +1 for negative feedback, -1 for the wrong sign

| figure | definition |
|---|---|
| f0_khz | s sqrt(abs(s w0^2))/(2 pi), from a line fitted to Re(1/(x2/u)) against w^2 over 20 to 500 kHz (s w0^2 = -intercept/slope); negative for the wrong sign (row f0, 180.4 kHz +-13 %) |

The fit must leave less than 1 % of the values' spread, or the script fails.
The textbook loop (mode low) and an open switch leave the integrators' leaks
alone, a few kHz. The peak of |x2/u| is printed beside f0 where there is one;
a peak of quality factor Q sits at f0 sqrt(1 - 1/(2 Q^2)), within 0.05 % of
f0 at the circuit's Q of about 23.

## Mode switch

The modeswitch bench (benches/modeswitch.sp, run by `make crossings`)
starts the modulator at a DC input in the textbook loop, as the dc bench
starts it, and a bench-only switch pulls the mode pin high 64.5 cycles
later. benches/overload_post.py reads the bits from the first rising edge
after the switch: err and recovery_cycles are defined as for the overload
bench below, counted from that edge.

## Agreement figures

The agree bench (tools/agree_bench.py) makes the model bench's block runs
again at the corner under test and sets the model beside transistor runs of
the same corner. Both run in the resonator mode: the transistor decks' mode
pin is high, and the model's Rg comes from the corner's f0 as in the model
bench.

A hand run at tt in the resonator mode (tools/agree_bench.py on 0b9fd96, with
signoff's variables set by hand to the schematic leaf cells, the corner's
header and trimset 0) read dc_agree 0.00109 FS (model -0.39886 and 0.39874
against the transistors' -0.39983 and 0.39983), loop_rms_pct 1.437 and
replay_pct 47.79 (x1 4.75 %), and took 24 minutes.

| figure | definition |
|---|---|
| dc_agree | abs(model mean - transistor mean) of the triangular window over 256 bits after 64, at din = -0.4 and +0.4 FS, the larger of the two |
| loop_rms_pct | rms difference between the model's l[1..6] and the transistors', in % of the transistors' rms |
| replay_pct | rms difference between the model's and the transistors' open-loop states, in % of each state's swing, the worse of x1 and x2 |

The transistor runs of dc_agree are benches/dc.sp, read as in the dc bench.
Both sides of loop_rms_pct come from the loop-response bench's pair of
open-loop runs (tools/impulse.py), one of them with the bit of decision 25
flipped. The transistor runs use reduced references (vcm +- 25 mV), and the
model's DAC levels are scaled to them.

For replay_pct the model's first 96 decisions at din = +0.4 FS drive the
transistor integrators and the model open loop, both with the same input.
x1 and x2 are compared at rising edges 1 to 94, where the transistors' states
are sampled 50 ps ahead of each edge, and each state's swing is the transistor
state's peak-to-peak value over those edges.

## In-band noise

The noise bench (benches/noise.sp) is a .noise run of the loop filter with its
DAC held in one state, swept from 1.8 to 320 kHz. benches/noise_post.py reads
the ascii raw file of its noise1 plot and the deck's log. Each device's output
density is referred to the input by the squared ratio of inoise_spectrum to
onoise_spectrum at each frequency, and integrated over the band, 1.8 to
312.5 kHz. Between two sweep points the density is taken as a power law,
which is exact for white and 1/f noise.

A component is flicker when its name ends in `_flicker`, `_1overf` or
`1/f noise`. Where ngspice gives two components of one device the same name,
both reach the output through the same branch. The one whose density falls
more over the sweep is flicker, if its ratio of density at the sweep's start
to density at its end is more than 1.5 times the other's. Every other
component is thermal.

| figure | definition |
|---|---|
| inband_uv | input-referred noise over the band, thermal and flicker, uV rms |
| thermal_uv, flicker_uv | the two parts of inband_uv |

The three largest devices and the share of each block are printed beside the
figures. A block is the cell instance two levels down (xi1.xota), the
resistor arms of an integrator by the first three letters of their names
(xi1.xri for Rin1 and R21, xi1.xrd for the DAC arms), or the bench's own
parts. Over the whole sweep, the sum over the devices and the integral of
inoise_spectrum must both lie within 2 % of ngspice's inoise_total, or the run
fails.

## Headroom

The headroom bench (benches/headroom.sp) holds both integrators' outputs at
x = 0, +0.4 and -0.4 V differential in an operating point, and prints vds,
vdss, ids and vgs of every device with `show`. The deck voids a state whose
outputs miss x by more than 5 mV or vcm by more than 100 mV. PSP gives vds and
vdss in the device's own polarity, positive for a PMOS and for a device whose
drain and source swap, so the margin is vds - vdss for every device.
headroom_mv is the lowest margin of a state in mV, printed for each state.
Two kinds of device are printed apart and left out of the figure:

- the switches named with `--switch` (xb.xms2 and xb.xms3, the bias's
  start-up switches), which sit in triode by design. A named switch missing
  from a table fails the run, so the list cannot go stale unnoticed.
- diode-connected devices, whose VDS equals their VGS within 1 uV. Such a
  device cannot leave saturation, and PSP's vdss of a diode in weak inversion
  lies within a few tens of mV of its VGS at any bias.

`show` cuts device names to 21 characters, and two devices cut to the same
text fail the run.

## Start-up

The startup bench (benches/startup.sp) holds four copies of the modulator,
each on its own supply: a 0.1 us ramp, a 10 us ramp, the bias forced into its
zero-current state, and a live start. It writes the voltage across each
bias's Rs. The 2 % band is centred on the live copy's final value, which must
be at least 10 mV, so a bias that never starts cannot sit inside its own
band. A copy's settling time is the time after its ramp end at which its
voltage enters the band for the last time, or zero. A copy whose final value
lies outside the band has not settled and reads the time from its ramp end to
the end of the record, at least 3 us with the ramp ends (0.1 us, 10 us, 0) and
the 13 us record that signoff passes.

| figure | definition |
|---|---|
| t_fast_us, t_slow_us, t_forced_us | settling time of the 0.1 us ramp, the 10 us ramp and the forced start |
| t_us | the worst of the three |

## Overload recovery

The overload bench (benches/overload.sp, run by `make crossings`) starts the
modulator at a DC input with both integrators at their rails, and
benches/overload_post.py reads the bits at edges 0 to 319.

| figure | definition |
|---|---|
| err | abs(triangular-window mean of the 256 bits after 64 - din), as in the dc bench |
| recovery_cycles | the first edge k from which every 64-bit triangular window starting at k or later lies within 0.02 FS of din, 0 if every window does |

A record whose last window, starting at edge 256, is still further than
0.02 FS from din has not recovered. err is printed and the script fails.

## Decimator bench

tb/run_decim.py runs tb/qct_sinc3_tb.sv around the model and rtl/qct_sinc3.sv
in Icarus. The testbench prints a line for each segment of the run, a ratio
code with one input:

    ratio C  M m  INPUT  words W  wrong a  missing b  extra c  unheld d

and then the summary lines failures, words_checked and unknown_outputs. The
script accepts the summary only when each of its figures appears once as an
integer, M matches the code (16, 32, 64, 128 and 256 for codes 0 to 4, and
256 for codes 5 to 7), each code 0 to 7 has a segment of at least 20 words,
words_checked is the sum of the segments' words and failures the sum of their
wrong, missing, extra and unheld words. A line that starts with FATAL fails
the run.

## Trim search

tools/trim.py searches at 27 C and 1.2 V for each trimset. tools/impulse.py
runs the same search with the process and passives of the corner under test,
also at 27 C and 1.2 V, and checks its codes against the table. Each code 0
to 7 gets one transient with a 40 mV differential step into both integrators
and the DAC references at vcm, so that the DACs add nothing. The first
integrator is loaded by a second one as in the modulator. The second
integrator is measured on its own input, loaded by the summing network and the
direct-path DAC slice. The step comes at 110 ns, because the first
integrator's common mode, released from its initial condition, takes about
40 ns to settle. With the outputs x(130 ns) and x(170 ns),

    RC = 0.04 V x 40 ns / (x(130 ns) - x(170 ns))

and an output that does not fall fails. The code with the smallest
abs(RC / target - 1) is kept, the targets being the design RCs of the
datasheet's Trim section. The search fails when the best code is 0 or 7 and
its neighbour's error has the same sign and a larger size, because the target
then lies beyond the bank.

| trimset | process | resistors and capacitors |
|---|---|---|
| 0 | tt | typical |
| 1 | ss | high (wcs) |
| 2 | ff | low (bcs) |
| 3 | ss | low (bcs) |
| 4 | ff | high (wcs) |

benches/trim.inc is generated. Its comment rows
`*   TRIMSET PROCESS RES CAP : CODE1 RESIDUAL1 CODE2 RESIDUAL2` are what
tools/trim.py reads back, and its parameters t1code and t2code pick the codes
by trimset, code 3 for a trimset not in the table.

## Device tables

`make tables` writes the tables in tables/ from ngspice runs on the kit's
sg13_lv_nmos and sg13_lv_pmos. Every table starts with a line naming its
generator and command, then a line naming the device or cell and its corner.
PMOS values are magnitudes.

### gm/ID

tools/gmid.py sweeps VGS from 0 to 1.2 V in 10 mV steps on twelve devices at
once (L = 0.13, 0.25, 0.5, 1, 2 and 4 um at VDS = 0.3 and 0.6 V), each
W = 10 um in 2 fingers with source and body at 0, and takes ids, gm, gds and
cgg from the PSP operating point. Points below VGS = 0.1 V, where the current
is leakage, are left out. It writes gmid_<nmos|pmos>_<corner>.csv for tt
(27 C), ss_cold and ss_hot (ss, -40 and 125 C) and ff_cold and ff_hot (ff,
-40 and 125 C).

| column | quantity |
|---|---|
| L_um, VDS_V, VGS_V | the point |
| gm_id | gm/ID, 1/V |
| id_w_uA_um | ID/W, uA/um |
| gm_gds | gm/gds |
| ft_GHz | gm/(2 pi Cgg), GHz |

The devices' comments in ip/ cite a curve (L, VDS) at a gm/ID. Its point
(lookup() in tools/gmid.py) is interpolated linearly between the two sweep
points about that gm/ID, on the part of the curve above its gm/ID peak, where
gm/ID falls as VGS rises.

### Flicker noise

tools/flicker.py runs one device a deck (W = 10 um in 2 fingers, VDS = 0.3 V,
source and body at the rail, which is 1.2 V for the PMOS) at L = 0.5, 1, 2
and 4 um and VGS = 0.1 to 0.7 V. Its gate is driven by the .noise input
source and its drain current is read through a 1 ohm transresistance, so gm
is the ratio of output to input noise at 1 kHz. Points under 1 nA/um, where
the current is leakage, are left out. It writes
flicker_<nmos|pmos>_<corner>.csv at the same five corners as the gm/ID
tables.

| column | quantity |
|---|---|
| L_um, VGS_V | the point |
| gm_id | gm/ID, 1/V |
| id_w_uA_um | ID/W, uA/um |
| kf_uv2um2 | Svg(1 kHz) x W L x 1 kHz, uV^2 um^2, so that the gate-referred flicker density is kf/(W L f) |
| gamma | Sid/(4 k T gm) at 10 MHz, where flicker is negligible |

### Delays

tools/delays.py runs one transient a table at each corner, with several
copies of the cell under test side by side.

| corner | process | resistors and capacitors | temperature | supply |
|---|---|---|---|---|
| tt | tt | typical | 27 C | 1.2 V |
| ss_cold | ss | high (wcs) | -40 C | 1.08 V |
| ss_hot | ss | high (wcs) | 125 C | 1.08 V |
| ff_cold | ff | low (bcs) | -40 C | 1.32 V |

delay_cmp_<corner>.csv gives qct_cmp's decision time (tdec_ns) against its
input difference (dv_V, 10 uV to 100 mV), from clk rising through vdd/2 to q
rising through vdd/2 on the first rising edge. Each copy has its own qct_clk,
driven from the clock pin through 50 ohm with 100 ps edges, and its input
through 5.2 kOhm a side from vcm (0.6 V), about the summing network's
Ra || Rb.

delay_ff_<corner>.csv gives qct_ff's clock-to-q against the data lead. An
inverter (n 0.5 um, p 1 um) drives d so that it rises ahead of the first
falling clock edge and falls ahead of the second, with nominal leads of 2000,
400, 300, 250, 200, 150, 100, 70, 50 and 30 ps. The flip-flop drives its real load, three qct_dac
slices whose outputs go to 0.6 V through 20, 39 and 35 kOhm a side, and
qct_obuf with 1 pF on each output. The delays of the driver and of the clock
buffer are taken out by measuring at d and clk themselves.

| column | quantity |
|---|---|
| lead_ps | d crossing vdd/2 to clk falling through vdd/2, the mean of the two edges |
| tcq_rise_ps, tcq_fall_ps | clk falling through vdd/2 to q crossing vdd/2 |
| tclk_vp_rise_ps, tclk_vp_fall_ps | clk falling through vdd/2 to the first DAC slice's vp crossing 0.6 V, the part of the loop delay after the clock edge |

A bit that q has not taken 3 ns after the clock edge, or whose DAC output
never crosses 0.6 V, reads "no capture". The leads are taken in falling order
from 2 ns, and the header's setup time is the last measured lead before the
first that misses or whose worse clock-to-q exceeds its 2 ns value by more
than 10 %.

delay_inv_<corner>.csv gives an inverter's delay (L = 0.13 um, p twice as
wide as n) against its NMOS width (wn_um, 0.5 to 8 um) and load (cl_fF, 5 to
1000 fF), driven by an inverter of n 1 um and p 2 um. tplh_ps and tphl_ps run
from the input's vdd/2 crossing to the output's.
