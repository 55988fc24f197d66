# quillct datasheet

quillct is a second-order, single-bit continuous-time delta-sigma modulator
for the IHP SG13G2 process. It samples at 40 MS/s with an oversampling ratio
of 64, so its signal band ends at 312.5 kHz, and it is the measurement channel
of a motor-drive and current-sense chip. Two active-RC integrators, a passive
summing network, a clocked comparator and a retiming flip-flop form the loop.
Three resistive DAC slices feed the bit back. The comparator decides on the
rising clock edge and the flip-flop passes the bit to the DACs on the falling
edge, half a clock later at every corner. A direct path around the quantizer
restores the loop that this delay would otherwise detune. A sinc-cubed
decimator in synthesisable SystemVerilog turns the bitstream into 26-bit
words. In the resonator mode, the default, a resistor from the second
integrator back into the first moves the noise-transfer zeros from DC to
+-180.4 kHz.

```
 inp/inn --> Rin1 --> OTA1, C1 bank --x1--> R21 --> OTA2, C2 bank --x2--> Ra --+--> comparator (rising edge)
              ^ ^ Rg (mode) <----------------------------------------+        |          |
              ^ DAC1 (Rd1)                   ^ DAC2 (Rd2)     DAC0 --> Rb ----+ y        |
              |                              |                  ^                       v
              +------------------------------+------------------+----- flip-flop (falling edge) --> out
                                                                                                      |
                                                                          qct_sinc3 (rtl/) <----------+
```

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | differential input about vcm; full scale (1 FS) is 0.5 V differential peak, 1 V peak-to-peak |
| vrefp, vrefn | in | DAC references, 0.85 V and 0.35 V |
| vcm | in | common mode of the input and both integrators, 0.6 V |
| ck | in | 40 MHz clock, 50 % duty cycle |
| t1_0, t1_1, t1_2 | in | static trim code of the C1 bank, t1_0 the least significant bit |
| t2_0, t2_1, t2_2 | in | static trim code of the C2 bank |
| mode | in | static; high (the default) puts Rg in, the resonator mode with NTF zeros at +-180.4 kHz; low leaves the textbook loop, NTF (1 - z^-1)^2 |
| out, outb | out | the bit and its complement, each for a 1 pF load; out high is +1 |
| vdd, vss | supply | 1.08 to 1.32 V |

The decimator's pins are listed under Decimator below.

## Operating conditions

| parameter | min | typical | max |
|---|---|---|---|
| supply vdd | 1.08 V | 1.2 V | 1.32 V |
| junction temperature | -40 C | 27 C | 125 C |
| clock | | 40 MHz | |
| input, differential | -1 FS | | +1 FS |
| trim codes | 0 | 3 | 7 |

The five corners below are those of the specification: tt (1.2 V, 27 C,
typical passives); ss_hot and ss_cold (slow transistors at 1.08 V, 125 C and
-40 C, high resistance and capacitance); ff_cold (fast transistors at 1.32 V,
-40 C, low resistance and capacitance); ff_hot (fast transistors at 1.08 V,
125 C, low resistance and capacitance). Each corner applies the trim code
that benches/trim.inc gives for its process and passives.

## Performance

Every row is in the resonator mode (mode high), the default, unless it names
the textbook loop. Each figure is an ngspice or Icarus run of the clean-clone
CI run of commit fa2435f (`bash .ci/run`, `signoff run
signoff/quillct.toml`, 25 December 2026). That run failed. The dc deck
stopped with 'Timestep too small' at the reference node in two runs, ff_cold
at +0.4 FS and ff_hot at -0.4 FS, inside the dc bench and inside the agree
bench, so dc_mean, model_agree and the two agreement rows had no value at
those corners. The planted wrong-sign fault gave no figure rather than a
failing one. What mends each, and the runs that show it, are in
doc/failures.md, Resonator mode. Transistor rows have the first integrator
extracted from its layout (capacitance only) and every other block as
schematic; model rows are the model bench's, its block runs on the same
netlists; agreement rows are the agree bench's. The devices are silent in a
transient, so the transistor SNDR holds quantisation noise and distortion
only. Noise is a .noise estimate of the loop filter with its DAC held in one
state, and the model injects it as seeded noise of that density.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 87.9 kHz, model, 4 seeds averaged (dB) | >= 68 | 73.56 | 72.67 | 72.80 | 73.51 | 72.93 | model with block runs on the extracted int1 |
| SNDR, textbook loop (mode low), model (dB) | >= 68, project's | 69.93 | 70.04 | 69.10 | 69.69 | 69.54 | the same runs, Rg off |
| SNDR stretch at tt (dB) | 72, stretch | 73.56 | | | | | model; met |
| SNDR, quantisation only, one run (dB) | printed | 73.76 | 73.88 | 73.34 | 73.36 | 73.38 | model |
| third harmonic, model (dBc) | printed | -83.6 | -82.6 | -83.1 | -85.6 | -83.3 | model; mostly the loop's own |
| second harmonic, model (dBc) | printed | -98.7 | -97.6 | -97.0 | -100.9 | -98.6 | model, each DAC slice's delays by direction from the dacdelay bench |
| third harmonic of the circuit alone, model (dBc) | <= -86, project's | -96.2 | -92.6 | -89.6 | -102.0 | -94.6 | model |
| resonance f0 (kHz) | 156.9 to 203.9, project's | 183.89 | 177.24 | 183.03 | 186.45 | 179.25 | extracted int1, f0 bench, peak of x2/u |
| the model's own resonance (kHz) | within 1 % of f0 | 183.29 | 176.22 | 182.47 | 186.03 | 178.11 | model |
| SNDR, 4,096-cycle transistor sine (dB) | >= 64 at tt | 72.48 | | | | | extracted int1; the ideal resonator loop on the same record reads 71.04 to 76.96 dB (5 to 95 %, median 74.08) over 200 perturbed starts |
| third harmonic of the transistor sine (dBc) | printed | -77.7 | | | | | extracted int1; the ideal loop on the same record -83.96 to -74.17 dBc (median -79.60) |
| second harmonic of the transistor sine (dBc) | printed | -89.8 | | | | | extracted int1; the ideal loop on the same record -101.6 to -92.4 dBc (median -97.0): above its range |
| power, supply and references (mW) | <= 4.4 at tt | 3.09 | | | | | extracted int1, sine run |
| DC mean error at -0.4 / +0.4 FS (FS) | <= 0.02 | 0.000073 / 0.00019 | 0.00032 / 0.00032 | 0.000048 / 0.000048 | 0.000073 / no value | no value / 0.00032 | extracted int1 |
| DC mean error, textbook loop, at -0.4 / +0.4 FS (FS) | <= 0.02 at tt, project's | 0.0010 / 0.0010 | | | | | extracted int1 |
| model against transistors, DC mean (FS) | <= 0.005 | 0.00012 | 0.00024 | 0.00097 | no value | no value | model and extracted int1 |
| loop response l[1..6] after trim, rms error (%) | <= 5 | 0.46 | 1.06 | 0.74 | 1.07 | 1.78 | extracted int1 |
| loop response at code 3 (%) | printed | 0.46 | 8.64 | 7.71 | 6.96 | 6.34 | extracted int1 |
| loop shape with the corner's f0: SNDR lost by the fitted ideal loop, 64 starts (dB) | <= 0.3, project's | -0.230 | -0.197 | 0.244 | -0.159 | -0.272 | extracted int1 |
| DAC delay difference by direction, worst slice (ps) | <= 4, project's | 1.13 | 1.30 | 1.94 | 1.06 | 1.06 | extracted int1, dacdelay bench |
| first-integrator offset, 20 seeds (mV) | <= 6 | 0.75 | | | | | extracted int1, mismatch at tt |
| phase margin OTA1 / CMFB1 (deg) | >= 55 | 76.1 / 72.0 | 80.2 / 72.5 | 80.1 / 74.7 | 68.8 / 70.5 | 72.7 / 66.1 | extracted int1, worst of codes 0 and 7 |
| phase margin OTA2 / CMFB2 (deg) | >= 55 | 88.6 / 81.3 | 90.0 / 83.2 | 90.1 / 82.4 | 86.3 / 79.0 | 85.1 / 79.8 | extracted int1 |
| bias start-up after the supply ramp (us) | <= 2 | 0.051 | 0.070 | 0.073 | 0.038 | 0.052 | extracted int1 |
| in-band noise, input-referred, Rg included (uV) | <= 16, project's | 11.9 | 14.7 | 10.9 | 9.8 | 13.4 | .noise estimate, extracted int1 |
| worst VDS - VDSAT (mV) | >= 50, project's | 140.4 | 85.5 | 123.5 | 179.2 | 72.6 | schematic leaf cells |
| model l[1..6] against transistors' (%) | <= 1, project's | 1.40 | 1.56 | 0.43 | no value | no value | model and extracted int1; unmet |
| open-loop replay, worse of x1 and x2 (% of swing) | <= 2, project's | 45.9 | 39.7 | 39.6 | no value | no value | model and extracted int1; unmet |

"no value": the dc deck's time-step stop named above. The f0 row of that run
is the peak of |x2/u|; the f0 bench now reads f0 with its sign from 1/(x2/u)
(doc/measurements.md, Resonance), 183.94, 177.49, 183.06, 186.50 and 179.64
kHz at the five corners in that order (`signoff sim`, extracted int1).

The drawn first integrator alone (`signoff run signoff/int1.toml` in the same
CI run) is clean in the kit's KLayout DRC, matches its schematic in LVS, and
holds its offset to 0.78 mV over 20 seeds after extraction, with its bias pins
fed through rppd from vdd. The decimator gives no wrong, missing or extra
word in 596 words at every ratio code and no unknown output after reset
(`signoff sim signoff/quillct.toml decim`); routed through the kit's OpenROAD
flow it has no routing violation and a worst slack of 0.159 ns at the slow
Liberty corner and 0.112 ns at the fast one, both set by hold
(`signoff sim signoff/quillct.toml decim_flow`).

The plots below are written by `make plots REUSE=1` (tools/plots.py). Its
model, impulse and noise runs are those of the clean-clone CI run of
fa2435f, copied into build/plots, and the level sweep ran the model bench's
compiled model with that run's parameters. The model's spectrum at ss_hot,
the corner with the lowest model SNDR (72.67 dB), is the average of the
model bench's four seeded records, 65,536 points with a Hann window, in the
resonator mode.

![model spectrum at tt](model_spectrum.png)

SNDR against input level comes from one seed (11) a level, 65,536 cycles
after 256, in both modes, at tt and at ss_hot, the worst corner. At tt the
resonator mode peaks at -6 dBFS (73.48 dB on this seed) and reads 72.20 dB
at -3 dBFS and 62.95 dB at -1 dBFS; the textbook loop reads 70.45, 67.96 and
57.15 dB there. At ss_hot the two modes read 72.24 and 70.09 dB at -6 dBFS.
From -70 to -12 dBFS the resonator mode reads 2.7 to 7.1 dB above the
textbook loop at both corners, one seed a level.

![model SNDR against level](model_sndr_level.png)

The transistors' loop response after trim at every corner (impulse bench,
extracted int1, in the resonator mode), scaled by each corner's fitted gain,
lies against the ideal 2, 3, 4 ... 7 (the ideal resonator loop itself lies
0.19 % rms off them).

![loop response l[1..6]](loop_response.png)

The input-referred noise density is the .noise estimate of the loop filter
with its DAC held in one state (noise bench, extracted int1, Rg included).
At tt the model bench's fit gives 1.86e-12 V2 of flicker at 1 Hz against a
white floor of 4.25e-16 V2/Hz (CI run of fa2435f), a flicker corner near
4.4 kHz.

![noise density](noise_density.png)

## Excess loop delay

The textbook continuous-time loop for a second-order modulator with NRZ
feedback is L(s) = -(k1/(sT) + k2/(sT)^2), whose sampled pulse response,
for a DAC pulse that starts at the sampling edge, equals that of the
discrete-time loop with NTF = (1 - z^-1)^2. Here the DAC pulse starts half a
clock late. The comparator needs time to resolve, and a decision taken at the
rising edge and held by a flip-flop until the falling edge gives every corner
the same delay, so the loop can be designed for it. With the pulse on
[T/2, 3T/2), the integrators alone no longer give l[n] = 2, 3, 4 ... at the
sampling instants, and a direct path k0 from the DAC to the comparator input
restores it:

    L(s) = -(k0 + k1/(sT) + k2/(sT)^2),  k0 = 0.875, k1 = 2.0, k2 = 1
    l[n] = 0, 2, 3, 4, 5, 6, 7 ...  (the ideal loop's, NTF = (1 - z^-1)^2)

In the circuit (differential volts, the DAC levels +-0.5 V), a1 = T/(Rin1 C1),
c1 = T/(R21 C2), a2 = T/(Rd2 C2), g2 = Rb/(Ra + Rb) and g0 = Ra/(Ra + Rb), and
k2 : k1 : k0 = g2 c1 a1 : g2 a2 : g0. The OTAs delay the k1 and k2 paths and
not the direct one, so Rd2, Ra and Rb are fitted to transistor per-path pulse
responses at tt (doc/loop.md): Rd2 = 34.79 kOhm, Ra = 5.99 kOhm and
Rb = 34.01 kOhm, with Rin1 = 5.6 kOhm, Rd1 = Rin1 less the DAC switch's
28 ohm, and R21 = 21.9 kOhm. The loop-response row above measures the result
on the transistors at every corner.

The DAC's pulse must also have the same area whichever way the bit changes.
A slice that switches later by D for one direction than for the other loses
D/T of a bit at every transition of either sign, an error that follows the
transition density, an even function of the input, and so a second harmonic
(about -75 dBc at 20 ps, -88 dBc at 4 ps). Each slice's vp follows qb and its
vn follows q, and each output's dummy switches are driven from the other
half, so q and qb must switch together. The flip-flop's slave therefore
writes s and sb from two drivers of the master, each half alike, so that in
either direction one node rises and the other falls, and qct_top loads qb
with a copy of the output buffer's input. The dacdelay bench measures each
slice's delay for both directions in the running modulator, and the project
holds the difference to 4 ps at every corner (row dac_skew). At ss, 125 C,
1.08 V the transistor sine then reads a second harmonic of -79.2 dBc and
71.86 dB, inside the ideal loop's -86.2 to -77.5 dBc on the same record
(hand run on 87684a7 with abstol 1 nA, extracted int1), where a flip-flop
whose q lagged qb by one inverter read -74.4 dBc.

## Resonator mode

With NTF = (1 - z^-1)^2 and one bit, the ideal loop reads 69.4 to 69.8 dB at
-6 dBFS, whatever the circuits do. Moving the two NTF zeros from DC to +-f0,
f0 = 312.5 kHz/sqrt(3) = 180.4 kHz (the optimum for a second-order loop),
lowers the in-band quantisation noise by 3.5 dB. A resistor Rg from the second
integrator's outputs back into the first integrator's virtual grounds does
it, in the circuit's own signs:

    dx1/dt = -(u - v)/(Rin1 C1) + x2/(Rg C1),  dx2/dt = -(x1/R21 + v/Rd2)/C2
    w0^2 = 1/(Rg C1 R21 C2),  g = (w0 T)^2 = 8.0e-4,  Rg = 1.117 MOhm a side

x2p goes to the virtual ground that Rd1's vp arm reaches, so that x2
subtracts like the DAC. Wired the other way, as R21 takes x1, the feedback
is positive and the ideal loop reads 65.4 dB; the loop response and the DC
mean cannot tell the two apart, so the f0 bench measures the resonance and
its sign on the transistors at every corner, negative for the wrong sign
(row f0, and the planted fault tests/faults/rg_wrong_sign.patch). Rg is rppd like Rin1,
and C1 and C2 are the trimmed banks, so f0 follows the trim. SNDR stays within
0.5 dB of its best for g from 0.75 to 1.3 of nominal (f0 within about
+-13 %) over 64 averaged starts of the ideal loop.

Rg is one long rppd of 32 segments a side. The mode pin switches it through a
transmission gate at the virtual-ground end, where the node sits at vcm and
the gate's resistance holds still whatever x2 does: 4.28 kOhm at ss, -40 C,
1.08 V (0.38 % of Rg), where at x2's end it would run from 0.97 to 6.41 kOhm
over x2's 0.4 to 0.8 V (`make switches`, schematic). Mode high, the default
and the mode of every locked row, is the resonator; mode low leaves the
textbook loop, which keeps rows of its own (the model's SNDR at every corner
and the DC mean at tt).

The summing network carries cross arms (x2n to v0p, x2p to v0n, each Ra +
Rb). Through Ra + Rb alone each direct-path DAC output drew a current that
follows x2 from the reference its bit picks, and the references' source
resistance handed the difference to int1's DAC slice as a resonator term of
the wrong sign, 0.24 of Rg's (doc/failures.md, Resonator mode). The cross
arms leave each DAC output only x2's common mode.

Raising the mode pin while the loop runs disturbs nothing that the bitstream
shows: at tt and ss_cold, at +-0.4 FS, every 64-cycle window mean from the
first edge after the switch lies within 0.02 FS of the input
(doc/crossings.md, Resonator mode).

## Real-number model

model/qct_model.sv holds the loop's circuit equations, listed at its top, and
runs in Icarus. The model bench (tools/model_bench.py) takes its parameters
from short transistor runs at the corner under test, with the same netlists
as the other benches, so the first integrator is its extraction.

| parameter | block run |
|---|---|
| C1, C2 and each DAC's current against its input's (Rd1, Rd2) | 40 mV input step and DAC step of both integrators at the corner's trim codes, slopes over 30 to 70 ns after the step, less the drift of a run without a step |
| Cp1, Cp2, the capacitance at each virtual ground | the lag of the input step's ramp, matched by the model's own integrator equations |
| K3, the cubic term of each Rin1 arm | .dc sweep of one arm over +-0.3 V about vcm |
| a0, vsat and offset of each OTA | +-3 mV .dc sweep with its CMFB, loaded as in the loop (21.9 kOhm, 40 kOhm), fitted to vsat tanh(a0 (e + vos) / vsat) |
| GBW of each OTA | .ac of the same circuit, DC gain times the -3 dB frequency |
| vl, the linear range of each OTA's input pair | .dc sweep of the pair over +-100 mV with its first-stage outputs and common-mode control held at their balanced operating point through 50 ohm and its outputs loaded as in the loop, the difference of the two holding currents fitted to gm vl tanh((e + vos) / vl) within +-40 mV |
| g2 = Rb/(Ra + Rb) and the direct path's level | .op of the summing network with its DAC slice |
| sampling delay and decision time | comparator and flip-flop at 1 mV |
| each DAC slice's delay for a rising and for a falling bit | the dacdelay bench's deck (the whole modulator at a zero input), area-equivalent delays from the clock pin's falling edge |
| white and flicker noise densities | the .noise run of benches/noise.sp, injected as seeded noise |
| Rg, the resonator | the resonance of benches/f0.sp (mode high), with the step responses' capacitances (doc/measurements.md, Model bench) |

Four values are fixed in the model rather than measured: the comparator's
offset (0, since the corners run without mismatch and its StrongARM stage is
symmetric), the capacitance at its input (20 fF), its regeneration time
constant below 1 mV (0.23 ns) and the flip-flop's setup time (0.27 ns, tables/delay_ff_ss_cold.csv).

Cp1 comes out at 9.4 to 14.3 pF beside C1 of about 15 pF, and Cp2 at 0.80 to
1.38 pF beside C2 of about 1.9 pF (the model bench at the five corners in the
clean-clone CI run of 763440d). Both are larger than the summing nodes'
own capacitance, because they also hold an OTA that is slower inside its
integrator than in an .ac run with a resistive load. With Cp at its former
guesses (0.5 and 0.1 pF) the model's integrators answered a step 1.3 and
0.6 ns sooner than the transistors at tt.

The model's third harmonic at -6 dBFS (-78.1 to -81.2 dBc in the table
above) is mostly the single-bit loop's own. The same model with both OTAs made
linear (a0 = 10^6, vsat = 100 V, the other parameters of tt, the four seeds)
read -77.9 dBc in a hand run on the tree of 73f9f72, against -77.4 dBc with
the OTA curves of that tree. Each Rin1 arm's cubic term is -2.4e-6 to
-2.6e-6 /V2 at every corner, a third harmonic of -160 dBc at -6 dBFS.

Each OTA's input pair enters the model as its differential current
gm vl tanh((e + vos) / vl). The pair runs in weak inversion (gm/ID 21 and 20
at tt), so its linear range vl is smallest cold: 75.1 and 69.8 mV (OTA1,
OTA2) at ss_cold, 110.3 and 101.2 mV at tt, 167.5 and 154.7 mV at ff_hot
(model bench, CI run of 763440d). The model's virtual grounds move by at most
27.6 mV (e1, ss_hot) and 30.2 mV (e2, ss_cold) at -6 dBFS, where the pair's
current falls 6 % short of gm e for the few nanoseconds that a peak lasts,
well short of slewing, which steers the whole tail current. With the
pairs' curves in the model, its SNDR fell by 0.25 to 0.41 dB at the five
corners against the model of f8667f8, whose OTAs took their input linearly.
The circuit's own share is read from what each integrator does wrong. Over
each clock period the model integrates the current that the first
integrator's capacitor misses against its ideal u/Rin1 - Vd1 v/Rd1 - x2/Rg
(the virtual ground's drop across Rin1, Rd1 and Rg, the charge it holds, the
Rin1 arms' cubic term) and refers it to the input through Rin1; the second
integrator's, referred through R21, is taken back to the input through the
first integrator (times j 2 pi f Rin1 C1). The loop answers these errors as
it answers its input, so their third harmonic against the input's
fundamental, both under a periodic Hann window on the coherent record, is
the circuit's distortion without the single-bit loop's own. The model bench
prints it as h3_circuit_dbc, the mean power over its four seeds (the
model bench at the five corners in the clean-clone CI run of 87684a7):
-96.0 dBc at tt, -93.6 at ss_hot, -90.0 at ss_cold, -102.0 at ff_cold and
-95.5 at ff_hot, against -86 dBc in the SNDR budget. It is the first
integrator's almost wholly, worst at ss_cold, where OTA1 is slowest (81 MHz,
the model bench's DC gain times -3 dB frequency) and its pair least linear.
With OTA1's former 9 pF it read -82.5 dBc there (54.5 MHz, commit 1bb7321);
doc/failures.md, Loop shape and distortion at the cold corner. A cubic term set in the Rin1 arms reads back
within 0.3 dB of its K3 A^2/16 (tests/test_model_bench.py, Icarus). No
transistor tone below 104 kHz has been run at every corner, and the open-loop
replay that would hold the curves to the transistors is unmet
(signoff/pending, distortion_corners and agree_replay).

## Trim

C1 holds 11 fixed units and C2 12, each plus binary-weighted groups of 1, 2
and 4 units switched by the trim code (C1 units about 1.05 pF, C2 units about
0.126 pF). `make trim` (tools/trim.py) finds each integrator's RC from a
40 mV step response at every code, at 27 C and 1.2 V, and keeps the code
nearest the design RC (Rin1 C1 = 89.29 ns, R21 C2 = 43.80 ns). The table is
generated into benches/trim.inc:

| process, passives | C1 code | residual | C2 code | residual |
|---|---|---|---|---|
| tt, typical | 3 | -2.6 % | 3 | +0.6 % |
| ss, high R and C | 1 | +1.8 % | 0 | -1.8 % |
| ff, low R and C | 7 | +1.2 % | 6 | -2.5 % |
| ss, low R and C | 7 | +2.6 % | 6 | -2.1 % |
| ff, high R and C | 1 | +0.6 % | 0 | -2.3 % |

## Decimator

rtl/qct_sinc3.sv holds three integrators at the clock rate and three combs at
the output rate (Hogenauer), in 26-bit two's-complement registers that wrap.
It reads the bit on the rising clock edge, after the flip-flop changed it on
the falling edge.

| port | width | direction | description |
|---|---|---|---|
| clk | 1 | in | the modulator's 40 MHz clock |
| rst_n | 1 | in | synchronous reset, active low |
| bit_in | 1 | in | the modulator's bit, 1 is +1 and 0 is -1 |
| ratio | 3 | in | M = 16, 32, 64, 128, 256 for codes 0 to 4 (code 2 is the OSR of 64); codes 5 to 7 act as 4 |
| data_out | 26 | out | signed sum, +-M^3 at full scale (+-2^24 at M = 256), held between words |
| valid | 1 | out | high for one clock with each new word |

The ratio is taken while rst_n is low. Counting from the first rising edge
with rst_n high as edge 0 and b[n] as the bit read at edge n, word k (k = 1,
2 ...) is the sum over j = 0 .. 3M - 3 of h[j] b[kM - 1 - j], with h the
length-M boxcar convolved with itself three times and b[n] = 0 for n < 0. It
reaches data_out at edge kM + 4 and valid is high for the clock after it, so
the latency from the last bit of a word is five clocks. The first three words
hold the filter's start-up.

## Layout

The first integrator (layout/qct_int1.py, a gdstk script) is drawn as one
cell of about 0.22 mm2 (280.8 x 791.8 um): the OTA's input pair
common-centroid with dummies, Rin1 and Rd1 as interleaved rppd segments with
end dummies, Rg's two 32-segment chains interleaved p/n in one row with end
dummies, beside the DAC rows, and each side's C1 units and each trim group
common-centroid inside a ring of dummies. The mode switch sits in the middle of
the trim rows by the virtual grounds' trunks.

![first integrator](int1_layout.png)

The decimator, routed by the kit's OpenROAD flow (flow/run.py), holds 2,484
cells, 250 of them flip-flops, in 34,782 um2 of cells on a 312.6 um square
die.

![decimator](decim_layout.png)
