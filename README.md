# quillct

quillct is a second-order, single-bit continuous-time delta-sigma modulator
for IHP SG13G2: 40 MS/s, oversampling ratio 64, a 312.5 kHz band, at least
68 dB SNDR at -6 dBFS, from -40 to 125 C and 1.08 to 1.32 V, at most 4.4 mW.
It is the measurement channel of a motor-drive and current-sense chip. A
sinc-cubed decimator in synthesisable SystemVerilog turns its bitstream into
26-bit words, and a real-number model of the loop carries the SNDR figure to
every corner. The reference manual is doc/datasheet.md.

Its point is the excess loop delay. The comparator decides on the rising
clock edge and a flip-flop retimes the bit on the falling edge, so the DAC
acts half a clock late at every corner; a passive direct path around the
quantizer (k0 = 0.875, with k1 = 2.0 and k2 = 1) restores the ideal loop
L(z) = (2z - 1)/(z - 1)^2, NTF = (1 - z^-1)^2. In the resonator mode, the
default, a resistor Rg from the second integrator back into the first moves
the two NTF zeros from DC to +-180.4 kHz (312.5 kHz/sqrt(3)), which lowers
the in-band quantisation noise by 3.5 dB; the mode pin low leaves the
textbook loop.

## Block diagram

```
            +------------- qct_int1 -------------+   +------------- qct_int2 -------------+
 inp/inn -->| Rin1 -->(-)                        |   | R21 -->(-)                         |
 (50 ohm)   |         OTA1 ==C1 bank (t1_2:0)==> |-x1|         OTA2 ==C2 bank (t2_2:0)==> |-x2--+
            | Rd1 -->(+)   CMFB                  |   | Rd2 -->(+)  CMFB                   |     |
            | Rg -->(+) while mode is high  <----+---+---------------------------------- x2 -+-----+
            |  ^ DAC1 (q)                        |   |  ^ DAC2 (qb)                       |     |
            +--|---------------------------------+   +--|---------------------------------+     |
               |                                        |                  qct_sum: Ra     |
               |                                        |     DAC0 (qb) --Rb--+--Ra--------+
               |                                        |        ^            | y
               |                                        |        |            v
               +--------------- q/qb ------------------+--------+-- qct_ff <-- qct_cmp
                                                                  (falling)    (rising)
 ck --> qct_clk --> clk (comparator and flip-flop)          q --> qct_obuf --> out/outb (1 pF)
                                                            out --> qct_sinc3 (rtl/) --> data_out, valid
 qct_bias (constant gm, start-up) --> 10 uA to each OTA and CMFB
```

Loop equations (differential volts; v = +-0.5 V is the bit on the DACs):

    dx1/dt = -(u - v)/(Rin1 C1) + x2/(Rg C1),  dx2/dt = -(x1/R21 + v/Rd2)/C2,  y = g2 x2 - g0 v
    g = (2 pi f0 T)^2 = T^2/(Rg C1 R21 C2) = 8.0e-4 with mode high (f0 = 180.4 kHz), 0 with mode low
    k2 : k1 : k0 = g2 c1 a1 : g2 a2 : g0,  a1 = T/(Rin1 C1), c1 = T/(R21 C2), a2 = T/(Rd2 C2)

## Ports

Every block is one subcircuit in ip/, named as its file. Ports are listed in
SPICE order. Parents include their children by name: qct_top holds the bias,
the clock buffer, both integrators, the direct-path DAC slice, the summing
network, the comparator, the flip-flop and the output buffer.

| block | ports | direction | meaning |
|---|---|---|---|
| qct_top | inp inn | in | modulator input, differential about vcm; full scale is 1 V peak-to-peak differential |
| | vrefp vrefn vcm | in | DAC references (0.85 V, 0.35 V) and the common mode (0.6 V) |
| | ck | in | 40 MHz clock, 50 % duty |
| | t1_0 t1_1 t1_2 | in | static C1 trim code, t1_0 the least significant bit |
| | t2_0 t2_1 t2_2 | in | static C2 trim code, t2_0 the least significant bit |
| | mode | in | static: high puts Rg in (resonator mode, NTF zeros at +-180.4 kHz, the default of every locked row), low leaves the textbook loop |
| | out outb | out | the bit and its complement, each for 1 pF; out high is v = +1 |
| | vdd vss | supply | 1.08 to 1.32 V |
| qct_int1, qct_int2 | ip in | in | integrator input: the modulator input for qct_int1, x1 for qct_int2 |
| | d db | in | bit and complement for the DAC slice; qct_int1 takes q, qct_int2 qb |
| | vrefp vrefn vcm | in | references and common mode |
| | t0 t1 t2 | in | static trim code of the capacitor bank, t0 the least significant bit, high switches a group in |
| | mode, x2p x2n | in | qct_int1 only: the resonator's switch (high on) and the second integrator's outputs, which Rg takes to the virtual grounds |
| | op on | out | OTA outputs |
| | fp fn | in | feedback, common-mode sensing and load side, joined to op and on by qct_top (the pm bench's loop break) |
| | ib1 ib2 | in | bias currents into the OTA and the CMFB |
| | vdd vss | supply | |
| qct_ota (int2), qct_ota1 (int1) | ip in | in | inputs; op follows ip, on follows in |
| | op on | out | outputs |
| | cmc | in | common-mode control from the CMFB; the output common mode rises with v(cmc) |
| | ib | in | bias current into the cell's NMOS diode |
| | vdd vss | supply | |
| qct_cmfb (int2), qct_cmfb1 (int1) | sp sn | in | integrator outputs, sensed |
| | vcm | in | wanted output common mode |
| | cmc | out | to the OTA's cmc; falls when the sensed common mode rises |
| | ib | in | bias current into the cell's NMOS diode |
| | vdd vss | supply | |
| qct_dac | d db | in | bit and its complement from the flip-flop |
| | vrefp vrefn | in | references |
| | vp vn | out | vrefp on vp and vrefn on vn while d is high, the reverse while d is low |
| | vdd vss | supply | |
| qct_sum | xp xn | in | second integrator output |
| | v0p v0n | in | direct-path DAC slice, fed the inverted bit |
| | yp yn | out | comparator input, y = g2 x2 + g0 v0 |
| | vss | supply | resistor body |
| qct_cmp | inp inn | in | comparator input from qct_sum, about 0.6 V |
| | clk | in | high evaluates, low resets; the decision is taken on the rising edge |
| | q qb | out | held decision, q high when v(inp) > v(inn) |
| | vdd vss | supply | |
| qct_ff | d | in | the comparator's q |
| | clk | in | the comparator's clock net; q takes d on the falling edge |
| | q qb | out | retimed bit and complement, into three DAC slices and qct_obuf only |
| | vdd vss | supply | |
| qct_obuf | a | in | the flip-flop's q |
| | out outb | out | a and its complement, each for 1 pF |
| | vdd vss | supply | |
| qct_clk | ck | in | clock pin |
| | clk | out | clock net of the comparator and the flip-flop |
| | vdd vss | supply | |
| qct_bias | ib1 ib2 ib3 ib4 | out | bias currents sourced into the NMOS diodes of int1's OTA and CMFB, then int2's |
| | vdd vss | supply | |
| qct_sinc3 (rtl/) | clk | in | the modulator's 40 MHz clock; bit_in is read on the rising edge |
| | rst_n | in | synchronous reset, active low; ratio is taken while it is low |
| | bit_in | in | the modulator's bit (out), 1 is +1 |
| | ratio[2:0] | in | M = 16, 32, 64, 128, 256 for codes 0 to 4; codes 5 to 7 act as 4 |
| | data_out[25:0] | out | signed sinc-cubed sum, +-M^3 at full scale, held between words |
| | valid | out | high for one clock with each new word |
| qct_model (model/) | clk | in | the clock; decisions on the rising edge |
| | din | in (real) | the input in FS units |
| | q | out | the retimed bit, 1 is +1, changing after each falling edge |

## Results

Every figure below comes from the clean-clone CI run of commit fa2435f
(`bash .ci/run`, `signoff run signoff/quillct.toml`, 25 December 2026), in
the resonator mode unless a row names the textbook loop. Transistor rows are
ngspice with the first integrator extracted from its layout (capacitance
only) and every other block as schematic, at the five locked corners; model
rows are the model bench's, with its block runs on the same netlists;
agreement rows are the agree bench's; the decimator's rows are its Icarus
bench and the kit's OpenROAD flow. That run failed, and took 110 minutes on
this 8-core machine. The dc deck stopped with 'Timestep too small' at the
reference node at ff_cold +0.4 FS and ff_hot -0.4 FS, in the dc bench and
inside the agree bench, so dc_mean, model_agree and the agreement rows had no
value there, and the planted wrong-sign fault gave no figure where signoff
needs a failing one. The later commits mend both (doc/failures.md, Resonator
mode), shown by runs of the affected benches, not by a whole CI run. The
devices are silent in a transient, so the transistor SNDR holds quantisation
noise and distortion only. The noise row is a .noise estimate of the clocked
loop filter with its DAC held in one state, and the model injects that
density as seeded noise. Every corner's figure is in doc/datasheet.md.

| row | limit | worst | where | source |
|---|---|---|---|---|
| sndr_model: -6 dBFS, 87.9 kHz, 65,536 cycles, 4 seeds | >= 68 dB | 72.67 dB | ss, 125 C (tt 73.56; best 73.56 at tt) | model, block runs on the extracted int1 |
| sndr_model_typ (stretch) | 72 dB at tt | 73.56 dB | tt | model; met |
| sndr_model_textbook (project's row): the textbook loop, mode low | >= 68 dB | 69.10 dB | ss, -40 C (tt 69.93) | model |
| f0 (project's row): resonance of int1 and int2 through Rg | 156.9 to 203.9 kHz | 177.24 to 186.45 kHz | ss, 125 C to ff, -40 C (tt 183.89) | extracted int1 |
| model_agree: abs(model - transistor) DC mean at +-0.4 FS | <= 0.005 FS | 0.00097 FS | ss, -40 C; no value at ff_cold and ff_hot | model against extracted int1 |
| sndr_tran: -6 dBFS, 4,096 cycles | >= 64 dB at tt | 72.48 dB (ideal resonator loop on the same record: median 74.08 dB, 5 to 95 % 71.04 to 76.96 dB over 200 starts) | tt | extracted int1 |
| third and second harmonics of the transistor sine (printed) | - | -77.7 dBc (ideal loop -83.96 to -74.17) and -89.8 dBc (ideal loop -101.6 to -92.4, median -97.0) | tt | extracted int1 |
| power: supply and references | <= 4.4 mW at tt | 3.09 mW (supply 3.00 mW) | tt | extracted int1 |
| dc_mean: abs(triangular-window mean - din), din = +-0.4 FS | <= 0.02 FS | 0.00032 FS | ss, 125 C and ff, 125 C; no value at ff_cold +0.4 and ff_hot -0.4 | extracted int1 |
| dc_mean_textbook (project's row): the same, textbook loop | <= 0.02 FS at tt | 0.0010 FS | tt | extracted int1 |
| impulse: loop response l[1..6] after trim, rms error | <= 5 % | 1.78 % | ff, 125 C (tt 0.46) | extracted int1 |
| impulse_untrimmed (code 3, printed) | - | 8.64 % | ss, 125 C | extracted int1 |
| shape_loss (project's row): SNDR lost by the ideal loop fitted to l[1..6] and the corner's f0, 64 starts | <= 0.3 dB | 0.244 dB | ss, -40 C (tt -0.230) | extracted int1 |
| dac_skew (project's row): DAC delay difference by direction, worst slice | <= 4 ps | 1.94 ps | ss, -40 C (tt 1.13) | extracted int1 |
| offset: first integrator, 20 seeds | <= 6 mV | 0.75 mV | tt, seed 12 | extracted int1 |
| pm_ota1 / pm_cm1 | >= 55 deg | 68.8 / 66.1 deg | ff, -40 C / ff, 125 C | extracted int1 |
| pm_ota2 / pm_cm2 | >= 55 deg | 85.1 / 79.0 deg | ff, 125 C / ff, -40 C | extracted int1 |
| startup: bias settled after the supply ramp | <= 2 us | 0.073 us | ss, -40 C | extracted int1 |
| noise (project's row): in-band, input-referred, Rg included | <= 16 uV | 14.7 uV | ss, 125 C (tt 11.9) | .noise estimate, extracted int1 |
| headroom (project's row): worst VDS - VDSAT | >= 50 mV | 72.6 mV | ff, 125 C, OTA1 loads | schematic leaf cells |
| distortion (project's row): the circuit's third harmonic at -6 dBFS, input-referred | <= -86 dBc | -89.6 dBc | ss, -40 C (tt -96.2) | model |
| agree_loop (project's row): model l[1..6] against transistors' | <= 1 % | 1.56 % | ss, 125 C (tt 1.40, ss, -40 C 0.43); no value at ff_cold and ff_hot | model against extracted int1; open |
| agree_replay (project's row): open-loop states, % of swing | <= 2 % | 45.9 % | tt (ss 39.6 to 39.7); no value at ff_cold and ff_hot | model against extracted int1; open |
| decim_bench / decim_reset: wrong, missing or extra words; unknown outputs | 0 / 0 | 0 of 596 words / 0 | every ratio code | RTL in Icarus around the model |
| decim_route: routing violations | 0 | 0 | | kit's OpenROAD flow |
| decim_slack_slow / decim_slack_fast | >= 0 ns | 0.159 / 0.112 ns (hold) | slow / fast Liberty | routed decimator, 40 MHz, 5 % derate |

The drawn first integrator alone (`signoff run signoff/int1.toml` in the same
CI run): SIGNOFF PASS, KLayout DRC clean, LVS match, offset 0.78 mV worst over 20 seeds
with its bias pins fed through rppd from vdd. Its layout is in
doc/int1_layout.png (generated by layout/qct_int1_png.py), the decimator's in
doc/decim_layout.png (generated by flow/layout_png.py).

Other records (outside CI): loop-response fit at tt, residual 0.013 %
(schematic, `make fit` on the blocks of 763440d, doc/loop.md); comparator decision at ss, -40 C,
1.08 V: 1.62 ns at 1 mV and 2.66 ns at 10 uV against an 11.23 ns budget
(schematic, `make cmpff`); DAC switches 42 and 28 ohm, one trim unit's gate
289 ohm at ss, -40 C, 1.08 V (schematic, `make switches`); trim codes and
residuals in benches/trim.inc (`make trim`); the crossings in
doc/crossings.md (extracted int1, `make crossings`, and the four crossings at
ss or -40 C again on 763440d, where the impulse bench's own trim search at
ss_bcs disagrees with the table); the transistor sine at ss_cold stops during
a slow comparator decision, a time-step failure of ngspice
(doc/failures.md, Loop shape and distortion at the cold corner); the
transistor sine at ss, 125 C, 1.08 V on 87684a7, run with abstol 1 nA
after the same kind of stop, reads 71.86 dB with a second harmonic of -79.2
dBc, inside the ideal loop's 5 to 95 % range on that record (-86.2 to -77.5
dBc; doc/failures.md, Second harmonic at 125 C). What stays open is in
signoff/pending.

## Set-up on a fresh machine

Two commands, from the repository's root (ngspice 45, Icarus Verilog, yosys,
the OpenROAD flow under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and
`signoff` are on the machine; Python's pytest, numpy and gdstk are installed
by the first):

    bash .ci/run          # installs what the project uses, then passes the tests: make test
    make typical          # the model and the transistor dc runs at typical, with their figures

`make test` is the test command: the layout and its extraction, the
project's tests (pytest), then `signoff run` on each configuration in
signoff/, whole, after printing signoff/pending. CI (`.ci/run`) runs exactly
that. signoff starts benches in the order of the locked rows, so the
model's and the agreement bench's five runs each and the ten dc runs come
before the sine, and the modulator runs on twenty-four slots so that the sine
starts with them; the model, agreement, impulse and flow benches run at nice
10. The clean-clone run of commit fa2435f on this 8-core machine (`bash
.ci/run` with an empty HOME) took about 110 minutes and failed (see Results):
the spec rows took 4,761 s, bounded by the agreement bench at 80 minutes
rather than by the sine (65 minutes), and the six planted faults 1,677 s
after them, the model fault's nine model records a corner the longest. That
is past the 100 minutes that CI aims to stay under. The resonator mode added
the textbook loop's four model records at every corner, in the model bench
and in its planted fault, and the agreement bench's runs slowed beside them
at nice 10. The clean-clone run of 8b70559, before the resonator mode, passed
in 5,069 s (84 minutes). The aim of 30 minutes is not met while the
transistor sine holds 4,096 cycles (doc/failures.md, CI).

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE on sg13_lv_nmos/pmos, rppd and cap_cmim; leaves and the parents qct_int1, qct_int2, qct_top |
| layout/ | qct_int1.py (gdstk script that draws the first integrator), its PNG generator, the extraction configuration |
| benches/ | plain ngspice decks (sine, dc, offset, pm, noise, headroom, startup; cmpff, switches, overload and the crossings outside CI), their post scripts, the generated trim table |
| tools/ | gmid.py, flicker.py and delays.py (tables from ngspice sweeps), loop.py (ideal loop, scaling, fit), trim.py, impulse.py (loop-response command bench), model_bench.py and agree_bench.py (model command benches), plots.py (the datasheet's plots), merge_fingers.py, sndr.py, winmean.py, loopresp.py, bitwave.py |
| model/ | qct_model.sv, the real-number model of the loop, and qct_model_tb.sv, its sine and DC driver (Icarus) |
| rtl/ | qct_sinc3.sv, the sinc-cubed decimator |
| tb/ | the decimator's self-checking Icarus testbench around the model, and run_decim.py (command bench `decim`) |
| flow/ | the decimator through the kit's stock OpenROAD flow (run.py, command bench `decim_flow`), its settings in flow/README.md |
| tables/ | gm/ID, flicker-noise and delay tables, generated by `make tables` |
| signoff/ | quillct.toml (kind models) and int1.toml (kind analog), the locked limits' copies, pending |
| tests/ | pytest tests, tests/cases (inputs the project wrote), tests/faults (planted faults) |
| doc/ | datasheet (datasheet.md), design review (design_review.rst), design failures (failures.md), measurement definitions (measurements.md), loop scaling and fit (loop.md), crossings (crossings.md), the datasheet's plots and layout pictures |

## Make targets

| target | what |
|---|---|
| `make typical` | at typical, under signoff: the model with its block runs (SNDR) and the transistor dc runs (+-0.4 FS), about 15 minutes |
| `make sine` | the transistor sine at typical (SNDR, power), about 55 minutes on one core; `make sine CORNER=ss_cold` at another corner |
| `make agree` | the model against the transistors at the five corners (the agree bench, as CI runs it), about 25 minutes a corner |
| `make plots` | the datasheet's plots from signoff sim runs in build/plots (model, impulse and noise at the five corners, the model's level sweep, the layout pictures), about 40 minutes on two slots; needs matplotlib; REUSE=1 keeps finished runs |
| `make test` | the layout and its extraction, the project's tests, then `signoff run` on each configuration (CI) |
| `make layout` | build/layout/qct_int1.gds, Magic's extraction and its merged-finger netlist |
| `make pytest` | the tests alone |
| `make signoff` | `signoff run` on each configuration in signoff/, both at once |
| `make tables` | gm/ID, flicker and delay tables from ngspice sweeps |
| `make trim` | the trim search for every trimset, written to benches/trim.inc |
| `make fit` | per-path loop responses at tt and the coefficient fit |
| `make crossings` | each block's shortest bench at the crossings and the overload-recovery run |
| `make cmpff`, `make switches` | comparator and flip-flop timing, and switch resistances, at ss, -40 C, 1.08 V |

## signoff

The project needs `signoff`, its sign-off tool: it runs the benches at the
locked corners of signoff/quillct.limits.toml (a copy of the locked limits),
with mismatch where a row asks for it, and holds each figure to the
specification. Its last line is the verdict; only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
the one list of unmet rows and of parts not built yet.
