# Design failures

Each failure met while designing quillct, with its cause and its fix. Figures
are from schematic-level ngspice runs unless a line says otherwise.

## Analog core (OTA, CMFB, integrators)

- **Mirror ratios off by 15 to 40 %** (OTA tail 152 uA against 110, second-stage
  sinks 418 uA against 250). Cause: finger widths differed from the reference
  diode's, plus channel-length modulation. Fix: every mirror uses its
  reference's finger width, so ratios are finger counts.
- **Common-mode feedback pinned at its range limit, output common mode 0.70 V.**
  Cause: a fixed part of the first-stage load on its own PMOS mirror made the
  balance about 3.5 times as sensitive to that mirror's error. Fix: all loads on
  cmc, the balance set by device ratios (common-mode error 2 mV at tt).
- **.op failed (gmin and source stepping) on the integrators.** Cause: switched-off
  trim capacitors left floating nodes. Fix: keeper gates short unused units onto
  fp/fn.
- **pm bench read a loop gain of -1.** Cause: `alter` of acphase after acmag had no
  effect, so the "antisymmetric" injection was in phase. Fix: inject with a
  negative acmag.
- **pm bench .op did not converge** with a DC servo gain of 1000 and the DAC at
  full scale. Fix: the servo moves each integrator's DAC references about vcm
  (gain 20), with node sets.
- **Common-mode phase margin 17 deg.** Cause: a positive common-mode path (output
  common mode through C1 to the input common mode, the tail's 16 kOhm output
  resistance, the first-stage output) competing with the CMFB. Fix (partial):
  smaller CMFB pair gate drive (sensing divider 0.39 -> 0.78) and the tail at
  L = 2u: 45 deg, then 52.7 deg at tt.
- **Cutting the CMFB gain to 1/8 did not help**: a 45 to 65 mV common-mode error
  and still 13 deg. Reverted.
- **Dead operating point at ss, -40 C** (outputs at 0.15 V). Cause: the
  cascode-bias source hung on cmc, so cmc at vdd also turned the cascodes off, a
  second stable state. Fix: that source has its own PMOS diode.
- **Common-mode sensing pole at the common-mode unity gain.** 54 fF across
  60 kOhm put the sensing pole-zero pair at 30/49 MHz (the comment said 50 kHz),
  costing 14 deg at tt. Fix: 160 fF bypass: the pair at 14 to 16 MHz.
- **Slow cmc node.** A half-size CMFB diode at 25 uA drove both OTA loads. Fix:
  a full-size diode at 50 uA on a 100 uA CMFB tail: +3 deg, about +8 deg at
  ff, -40 C.
- **A 0.65 mV nominal offset came from the offset bench, not the circuit.** With
  only the outputs held at the start, 0.25 V sat across C1, x1 started at
  -0.33 V and x1/A (doubled) read as offset. Fix: the bench holds the OTA
  inputs too and delays the first DAC edge: 0.018 mV nominal.
- **Load mismatch dominated the offset** (2.2 mV spread over 20 seeds). Cause:
  PMOS loads at gm/ID 11 and L = 0.5u. Fix: 12u/1u loads and a 144 um2 input
  pair: 1.35 mV spread, 3.18 mV worst of the 20 seeds at tt.
- **The tail was no finger ratio** (64u/2u on a 4u/1u diode): 78 uA against the
  loads' 72 uA at ss, -40 C, and the output common mode 46 mV high. Fix: every
  mirror at L = 2u, the tail 11 times the diode: common-mode error <= 26 mV.
- **OTA DC gain 47 to 50 dB at ss, 125 C.** Cause: the first-stage output sat at
  vdd - VSG(M2) = 0.53 V at 1.08 V and squeezed the cascodes to VDS 0.07 V.
  Fix: second stage 216u (VSG 0.43 V). No committed bench printed the gain that
  resulted; the cascodes went altogether later (Corners closed, below).
- **First-crossing phase-margin logic failed on integrator loops.** Cause: the
  loop gain's magnitude starts under 1 at low frequency (the bench's DC path).
  Fix: take the last falling unity crossing and require a peak above 1.

## Comparator, flip-flop, DAC, bias

- **Comparator stuck on one side at +-1 mV.** Cause: a NAND SR latch sat directly
  on the StrongARM outputs, and its state loaded the two outputs unequally (a
  hysteresis above 1 mV). Fix: inverter buffers on both outputs into a NOR
  latch; the decisions follow the sign.
- **Flip-flop clock-to-q rise/fall 237/194 ps at tt.** Cause: the slave's
  transmission-gate PMOS and the keeper NMOS ran on the late clock phase, two
  inverters behind clk. Fix: both take clk directly: 178/179 ps.
- **DAC vrefn switch at 185 ohm at ss, 125 C**, close to the 200 ohm (1 % of Rd1)
  budget. Cause: the 20u NMOS loses overdrive when hot. Fix: widened to 28u:
  126 ohm at ss, 125 C (a copy of benches/switches.sp at 125 C on that DAC).
- **The start-up bench printed t_us = 0 when its operating point failed.** Cause:
  the vectors were undefined, so the control flow fell through to the print.
  Fix: failing defaults set before the transient, which uses uic; a missing
  vector prints the reason and no t_us.
- **tools/delays.py crashed when the flip-flop missed data at a short lead.**
  Cause: a failed .meas counts as an ngspice error. Fix: crossings taken from
  wrdata in Python; a miss is written as "no capture".

## Loop and measurement scripts

- **SNDR read only on coherent tones.** Cause: with a Hann window a tone off its
  bin leaks about -62 dB at 10 bins, which would swamp a 70 dB figure. Fix:
  tools/sndr.py refuses a tone more than 0.001 bin off; benches use fin = k fs/N.
- **Ideal-loop DC state peaks depend on the start bit.** Cause: a DC input settles
  into a repeating pattern chosen by the first bit. Fix: the state scaling
  (tools/loop.py scale) runs both start bits.

## Whole modulator

- **The dc bench cost about 1.2 s a clock cycle** (gear, reltol 1e-4, 250 ps
  largest step: 200 time points a cycle; 0.5 us took 24 s). Cause: the time step
  was held by the tolerance, not by the circuit. Fix: trapezoidal integration,
  reltol 1e-3 and a 1 ns largest step (with KLU 0.38 s a cycle); the
  convergence failures below then set a 100 ps largest step again.
- **'Timestep too small' (named at vrefp, vrefn or ck)** in two to five of the
  eight dc runs and in the sine at 44 us, always about 1 ns after a rising
  clock edge. A run saved up to the failure showed the comparator's SR latch
  and the flip-flop's master flipping within one time step of about 0.3 ns:
  the PSP devices (through OSDI, with no voltage limiting) then find no
  Newton solution at any step. Tried one at a time: gear or trapezoidal
  integration, reltol 1e-3 or 5e-4, more iterations, tighter abstol and
  vntol, a shunt on every node, gmin 1e-10, with and without KLU, pad
  capacitance and 100 pF decoupling at the reference pins: each passed some
  runs and failed others. Fix: the largest time step is 100 ps in the dc deck
  (gear, reltol 1e-3, vntol 50 uV, rshunt 1e9 ohm, gmin 1e-10, no KLU): all
  eight dc runs passed in two clean-clone CI runs. The pad capacitance and the
  references' decoupling stay, as a packaged part on a board has them.
- **The sine stopped with 'timestep too small' 72 us into its record** (CI run
  of commit f811f06, reltol 1e-3, 200 ps largest step, named at vrefp). The
  same deck at 100 ps had run past 95 minutes in CI. Two runs saved up to a
  failure (ss -40 C din +0.4 at a 1 ns step; tt din -0.4 at reltol 1e-4 and
  2.5 ns) showed the last accepted point once in the comparator's
  regeneration (after a 194 ps step) and once in a quiet state, at the start
  of the clock's rising edge. The first, started again from its last accepted
  state (uic, every node set), ran on: the state has a solution, and the stop
  depends on the step history. More Newton iterations (itl4 100) failed at
  the same time point. Tried in hand runs of the decks that signoff writes
  (options and step changed only), over the dc deck's 8 corner and input
  runs, 648 cycles each: reltol 1e-3 at a 1 ns step failed 3 of 8; at 200 ps it
  failed 1 of the 5 runs that finished; reltol 1e-4 at 2.5 ns failed the first run to
  finish (the others were stopped); reltol 3e-4 at 1 ns passed 4 of 4, then
  stopped 13 us into the sine at tt; reltol 1e-4 at 1 ns passed 8 of 8 (with
  KLU, 6 of 6 and no faster), and six 24 us sine runs at tt with the tone's
  phase moved by 60 degrees each (about 5,800 cycles). Fix: the sine deck
  takes reltol 1e-4 and a 1 ns largest step: about 180 time points a cycle,
  of which about 155 fall within 2 ns of a clock edge. The whole 4,168-cycle
  sine then ran through in `signoff sim signoff/quillct.toml sine --corner tt`
  and in the clean-clone CI run of commit 20716ec (68.26 dB, 2.06 mW).
- **The integrators' RC read 4.4 % (int1) and 5.4 % (int2) above design at code 3, tt**
  (make trim). Cause: the finite loop gain-bandwidth of the OTA adds about
  2/omega_u (3.7 ns at 85 MHz) to the effective RC of an integrator whose DAC
  resistor also loads the virtual ground. Consequence: the bank's range, meant
  for the R and C corners alone, falls short (int2 at ss with wcs passives
  would need a code below 0). Fix: after the OTA reached 109 MHz (int1 +2.1 %
  at code 3), C2's nominal value was cut by the 5.0 % of int2 (1.904 pF), so
  that code 3 is nominal at tt and every trimset finds a code inside the bank
  (make trim: residuals within 3.1 %).
- **First loop-response run read 100 %.** Two causes: the open-loop bench started
  with the integrating capacitors charged by the operating point (x1 at
  95 mV, x2 ramped to the rail), and the flipped bit went from 1 to 0, the
  opposite of l[n]'s definition. Fix: .ic on the virtual grounds as well as the
  outputs, a 1,0,0,1 base pattern whose running sum has no mean, and the flipped
  decision 0 in the base run and 1 in the other.
- **Loop response 15 % off with the ideal-loop coefficients** (l = 0.23, 0.40,
  0.55 ... per unit: too much k2 against k0). Cause: the OTAs' lag delays the
  k1 and k2 paths and not the direct path (design review R2). Fix: the per-path
  fit (make fit, doc/loop.md): Rd2 36.67 kOhm, Ra 6.08 kOhm, Rb 33.92 kOhm;
  0.18 % at tt after it.

- **The sine's post script refused a 105-minute transistor run**: ngspice had
  written one time point twice (0.000100722 s), and tools/bitwave.py required
  strictly increasing time. Fix: equal time points keep the later row;
  decreasing time still fails (tests/test_bitwave.py). The same waveform then
  read 69.36 dB.

## Corners closed: the quiet first integrator

- **In-band noise 42 uV at ss, 125 C, 1.08 V** against a 16 uV budget (noise
  bench on the first cut, 1.8 to 312.5 kHz). Cause: OTA1's 12u/1u PMOS loads
  gave 22 uV each, nearly all flicker (the kit's PMOS flicker coefficient is 3
  times the NMOS's, tables/flicker_*), and Rin1/Rd1 at 20 kOhm 25 uV. Fix:
  Rin1 = Rd1 = 5.6 kOhm with C1 near 15 pF; OTA1 with a 720u/2u pair and
  450u/4u loads on a fixed gate (gm/ID 8.5 against the pair's 22, and 1800 um2
  each). Noise bench at ss_hot: 14.6 uV,
  of which OTA1 6.0 uV and the four arms 12.9 uV.
- **The input cascodes had no room at ff, 125 C, 1.08 V.** Cause: the pair's
  VGS falls to 0.13 V there, so its source rises to 0.46 V, while the second
  stage's VSG, which sets the first stage's top, falls to 0.35 V. Loads,
  cascodes and pair cannot share 0.62 V with 50 mV each to spare. Fix: no
  cascode in either OTA; the pair at L = 2u and the loads at L = 4u (OTA1) give
  the gain.
- **Common mode 117 mV off vcm with the CMFB at the end of its range** (pm
  bench at tt). Cause: the loads sit on a fixed gate, the common-mode control
  took a sixth of OTA1's tail, and the loads' mirror (its NMOS at 0.6 V drain
  against 0.39 V for the reference) gave 7 % more than the ratio. Fix: the
  whole tail comes from the CMFB's output mirror (35 fingers of its 10), so that
  a ratio error moves the common mode least: within 12 mV at every corner.
- **Cross-coupled gain boost in the CMFB loads put the common-mode margin at 6
  to 35 deg.** Cause: it also lowered the load pole to about 15 MHz, inside the
  loop. Reverted.
- **Common-mode margin of OTA1 33 to 50 deg** once the whole tail was under
  control. Cause: a positive common-mode path (output common mode through C1 to
  the input and into the large pair's source capacitance, about 6 pF) and the
  CMFB's inner poles. Fix: sensing bypass 160 to 400 fF, the CMFB's PMOS diodes
  at L = 0.5u, OTA1's Miller capacitors 6 to 9 pF: 62 to 74 deg.
- **Headroom 16 mV at ss_hot (the second CMFB's tail) and 45 mV at ff_hot (the
  first CMFB's pair).** Fix: both CMFB tails at 0.63 uA/um, the second CMFB's
  pair 40u wide, the first CMFB's diodes wider: 73 mV worst (ff_hot, OTA1
  loads).
- **Diodes fail VDS - VDSAT at ff_hot** (9 mV for the CMFB's reference diode in
  weak inversion), though a diode cannot leave saturation. Fix: the headroom
  post script sets diode-connected devices apart, as it does the start-up
  switches.
- **The C1 bank did not reach ss with wcs passives** once code 3 was centred at
  tt (best code 0 still +0.6 % high, error falling). Cause: OTA1's slower loop
  adds to RC at ss. Fix: 11 fixed and 7 trim units of 1.035 pF (codes span 0.79
  to 1.29 of code 3): make trim finds every code inside the bank, residuals
  within 2.6 %.
- **The trim search picked code 4 for C1 at ff with wcs passives**, where code 1
  is right, and the impulse row missed 5 % at both ff_wcs crossings (6.05 and
  5.25 %, make crossings). Cause: released from its initial condition, the
  first integrator's output common mode rose to 1.04 V and took about 40 ns to
  settle, inside the search's 30 to 70 ns window after a step at 10 ns. Fix:
  the step at 110 ns and the window 130 to 170 ns (tools/trim.py). make trim
  then moved trimset 1 (ss, wcs) from code 0 to 1 and trimset 4 (ff, wcs) from
  4 to 1; the impulse row at ss_hot and ss_cold fell from 1.55 and 3.64 % to
  0.67 and 2.30 % (extracted int1).
- **Miller capacitors above the kit's largest MIM** (MIM.g, 77.4 um square, 5,991
  um2 against 5,625). Fix: four 38.7 um squares a side, in the schematic and the
  layout.

## Layout and extraction

- **70 latch-up errors (LU.a)** in the first DRC of qct_int1: P+ diffusion in
  the 25 to 30 um PMOS fingers more than 20 um from an n-tap, with one tap strip
  a row. Fix: a tap strip on both edges of every transistor row.
- **Metal spacing where stubs meet (M2.b, M3.b, M4.b)** and **off-grid vias**
  (V2.a to TV1.a) at the split Miller capacitors. Causes: abutting trunk ranges
  taken as free, square landing pads on a 0.5 um pitch, and a side of 38.695 um
  from a floating-point floor. Fix: 0.4 um between trunk ends in a column,
  0.22 um bars under the trunks, sides and via centres snapped to the 5 nm grid.
- **Rin1 and Rd1 segments off the grid** (5.177 and 5.150 um): drawn to the
  nearest 5 nm and centred to one grid step, which tests/test_layout.py allows.
- **An odd count of fixed C1 units a side (11)** cannot be point-symmetric on
  its own. The odd unit of each side shares the mirrored pair nearest the
  centre, so each side's centroid lies 6.3 um from the centre and both together
  on it; tests/test_layout.py holds the joint centroid for an odd count.
- **The extracted first integrator simulated 3 to 8 times slower.** Magic writes
  each gate finger as a device (671 transistors against 70 instances): the
  offset bench took 97 s against 12 s, and a dc run at tt was still running
  after 20 minutes against 6. Fix: tools/merge_fingers.py merges fingers with the
  same gate, bulk and drain-source nets back into one instance, wiring
  capacitance untouched (make layout), and both configurations name that file
  as `extracted`; signoff holds it to the layout by LVS. The dc run at tt then
  took 6 min 17 s.

## Kit models and the noise bench

- **ngspice 45's OSDI noise report was suspected of counting PSP flicker twice.**
  It does not. One sg13_lv_nmos (10u/1u, VDS 0.6 V) checked by hand at 27 and
  125 C: its .noise flicker density falls as 1/f and equals the model's own 1 Hz
  figure; the PSP 103.6 flicker expression with the card's NFALW, NFBLW, LINTNOI
  and ALPNOI (NFCLW clipped to 0) gives 1.10 and 1.01 times the model's figure.
  The thermal plateau is 0.77 and 0.79 of 4kT gm (PSP's own sid agrees), 1.16
  and 1.18 times the long-channel 4kT (2/3) gm. A copy of the card with the
  flicker coefficients at zero differs from the kit device by exactly the
  model's flicker figure. SWEDGE is 0 in the card, so the second "flicker" term
  (the edge transistor's) is zero; with it switched on in a copy, ngspice adds
  the two same-named terms as powers, which is right. A bare rppd (1u x 20u)
  reads 4kT/R to five digits at both temperatures. What is wrong: the
  per-device totals of ngspice's integrated noise plot (5.95e-5 for a device
  whose total is 1.94e-8), and a lookup by name reaches only one of two
  same-named vectors. Runs: hand runs of a scratch deck (tools/ngrun, tt,
  schematic devices).
- **ngspice's inoise_total depends on the sweep's grid** (45.3, 43.0 and 42.4 uV at
  20, 50 and 200 points a decade, first cut at ss_hot). Fix: benches/noise_post.py
  integrates each source's density as a power law between points (exact for
  white and 1/f), refers it through inoise/onoise, clips the band at 312.5 kHz,
  and holds its sum over the sweep to ngspice's total within 2 % at 200 points
  a decade.
- **The noise bench railed int2.** Cause: its DAC took the inverted bit, which
  turned the bench's DC servo round. Fix: d high on both integrators, as in the
  pm bench.
- **Static DAC.** The noise bench holds the DAC in one state, so each Rd1 arm
  carries (vrefp - vcm)/Rd1 of DC and its 1/f noise follows that current. The
  rppd 1/f term is listed as flicker; it reads under 0.01 uV in band.

## Benches and measurement scripts

- **pm read inner nodes of qct_int1**, which an extracted int1 does not have.
  Fix: node sets on the bench's own nets only (same operating point and margins
  at tt, ss_hot and ff_hot). Its common-mode check is now 20 mV, not 50.
- **pm and startup picked their worst inside the deck, untested.** Fix: pm prints
  each trim code's margins under the row's name; startup writes its bias
  waveforms and benches/startup_post.py prints each run's settling time and the
  worst (tests put the worst run in each position).
- **A Hann-window slip passed every test** (design review N9). Fix: a between-bin
  tone and the ideal loop on the sine bench's own record (71.29 dB) in
  tests/test_sndr.py and tests/test_posts.py; with the window removed in a copy,
  three tests fail.
- **A one-edge slip in the sine read moves the figure by 0.0025 dB only.** Kept as
  a listed miss (xfail) in tests/test_posts.py.
- **The trim search's direction check lived in the deck**, untested. Fix: it is
  in tools/trim.py (tests/test_trim.py).
- **The headroom bench's operating point failed at +-0.4 V** with a servo gain
  of 100. Fix: gain 10 with node sets at the asked state (servo error under
  0.5 mV at every corner).

## Figures that no committed run made

- "82 ohm at tt" for the DAC switch (an .op into 20 kOhm that no bench holds),
  "59.7 dB unloaded" for OTA gain, and the clock buffer's delays were taken out.
- The comparator's 1.70 ns (tables/delay_cmp_ss_cold.csv) and 1.62 ns (make
  cmpff) at 1 mV, ss_cold, are both runs: the table times q rising, cmpff the
  first latch output, 0.1 ns earlier.
- The ideal loop over 65,536 cycles reads 69.35 dB (`tools/sndr.py --ideal --amp
  0.5 --fin 87890.625 --skip 256 --n 65536`), not 69.6.

## Whole modulator, after the redesign

- **The transistor sine at tt read 66.26 dB** on the extracted first integrator
  (`signoff sim signoff/quillct.toml sine --corner tt`, commit 5a9ff9c, 67
  minutes on one core), against 71.29 dB for the ideal loop on the same input,
  with the five bins at 3 fin at -67.8 dBc where the ideal loop reads -73.7 dBc.
  The same bench at ss_hot on the schematic of 5ebc5ed read 70.19 dB and
  -74.7 dBc. The row (64 dB) is met; whether the third harmonic at tt comes
  from the circuit or from the record was not settled here. It is the case that
  the distortion measurement in the model (signoff/pending, distortion_corners)
  has to resolve.
- **The sine stopped with 'timestep too small' at 10.6 us** in one run at tt on
  the schematic first integrator (`--schematic`, named at vrefp), the failure
  recorded above for the first cut. The extracted run at tt, which CI makes, ran
  through with the same options.

## CI

- **CI took 6,391 s on commit c7e4da7**, past the 100 minutes it aims at,
  though it passed. The model bench had begun to run its five records side
  by side, so in the first half hour 25 vvp processes shared the cores with
  the ten dc runs and the sine, which ended 96 minutes in (87 before). The
  new fault model_sum_slip then reruns the model at five corners after the
  sine, and the faults took 630 s (214 s before). Running the records at a
  lower priority than the sine, or one after another in the first wave, is
  the next step; it was not made, as no second full CI would have fitted.
- **CI failed after 5,381 s on commit 75ac6f7** with every bench met. The
  planted fault startup_slip did not apply: its patch still carried the
  comment lines above MS2 that the house-style rewrite of ip/qct_bias.sp had
  changed, so the hunk failed and the fault check with it. A clean-clone run
  of the same commit showed the same. The patch now holds the gate change
  alone, and each patch in tests/faults was applied with `patch -p1
  --dry-run` to the tree before the next CI run.

- **The sine started behind the dc runs in every CI run so far.** signoff
  starts benches in the order of the locked rows (tried on a three-bench
  configuration of its own: the configuration's order of [[bench]] entries
  and their `minutes` did not change it), and dc_mean comes before sndr_tran,
  so the ten dc runs took the first slots and the sine began 7.5 minutes in
  (the CI run of 75ac6f7). With the model and agreement benches added, whose
  rows come first of all, a clean-clone CI run started the sine only after
  the model's and the agreement bench's runs and was stopped. The modulator
  now runs on sixteen slots, which start the sine with the model's five runs
  and the ten dc runs, and the agreement bench (25 transistor runs, before
  the sine in that order) runs outside CI (`make agree`; signoff/pending,
  model_agree).
- **The clean-clone CI run of c7e4da7 passed in 6,391 s**, over the
  100-minute aim: the sine ended 96 minutes in, against 87 in the run of
  02dc8d0, because the model bench now ran its five records side by side and
  25 vvp processes shared the eight cores with the sine, and the faults
  checks (run after every bench) took 630 s more. The model, impulse and
  flow benches now lower their own priority (nice 10). In a clean-clone run
  of 1053d5d, stopped 36 minutes in, the sine ran alone from minute 31, with
  every other bench done.
- **The agreement bench in CI made CI fail.** With it in
  signoff/quillct.toml at nice 10, its five runs filled the sixteenth slot
  and the sine started 8 minutes late (clean-clone run of afbf17d, stopped).
  On 24 slots (clean-clone run of 276d20e) the sine started at once but
  ended 85 minutes in, the impulse runs at ss_hot and ss_cold passed their
  30 minutes beside the agreement and model runs, the ff_rising_edge fault
  could then catch nothing, and CI failed after about 101 minutes. The
  agreement bench is back outside CI (signoff/pending, model_agree), the
  modulator back on sixteen slots, and the impulse bench now allows 60
  minutes.

- **The sine, at about 76 minutes on one core, left CI no room for the
  agreement bench.** In hand runs of the deck that signoff writes at tt (168
  cycles, `rusage`), 161 of 184 s went into loading the devices' equations,
  at 3.3 Newton iterations a time point, 187 time points a cycle and a
  quarter of them rejected by the truncation-error test; a named sparse or
  KLU solver, more Newton iterations (itl4 30, rejections unchanged) or a
  smaller or larger first step each changed the time by under 7 %. The
  truncation-error test alone holds the step: trtol 10, 30 and 70 (7 by
  default) cut the time by 13 %, 31 % and 70 %, and trtol 70 stopped with
  'timestep too small' 1.9 us in, as reltol 1e-3 had. Against a run at
  reltol 5e-5 over 400 cycles, x1 and x2 ten cycles in differed by 14 and
  86 uV at trtol 7, 18 and 165 uV at 20 and 32 and 289 uV at 30; every run
  parts from the others within 30 to 125 cycles, when one decision near
  zero falls the other way. The whole sine (`signoff sim
  signoff/quillct.toml sine --corner tt` on the tree of 19e5655, three
  runs side by side beside the model bench's) ran through at trtol 7 in 79
  minutes (66.26 dB, H3 -67.8 dBc, 3.075 mW, as in the CI run of 75ac6f7),
  at trtol 20 in 60 minutes (69.89 dB, H3 -76.4 dBc, 3.074 mW) and at trtol
  30 in 52 minutes (69.97 dB, H3 -71.9 dBc, 3.074 mW). The three records
  differ as records of the ideal loop do with the cycle they start at (66 to
  72 dB, the sndr_tran row's note); the model bench's averaged figures are
  the ones that read the circuit (-90.6 dBc of circuit distortion at tt).
  The sine deck now takes trtol 30, and the agreement bench runs in CI
  again, on twenty-four slots.
- **The sine took 67.5 minutes in CI against 52 in a hand run.** In the
  clean-clone run of 8944459 (passed, 4,937 s) the sine shared its core
  with the niced runs for the first half hour: 35 processes at nice 10 (the
  model bench's records and the agreement bench's transistor runs) beside it
  and the ten dc runs, and the scheduler
  weighs a nice-10 process at about a tenth of the sine, so four of them on
  its core left it about 75 % of the core (76 % averaged over its first 30
  minutes, 89 % over the whole run). The faults took 839 s after it, and CI
  stayed inside its 100 minutes with 18 to spare. Lowering the niced
  benches to nice 19 would leave the sine about 94 % of a shared core; it
  was not tried, as no second full CI run would have fitted.
- **Two impulse runs stopped in the clean-clone CI run of 02dc8d0** with
  'Could not find include file ip/qct_int1.sp'. The trim search then ran four
  decks at a time in one folder, and each run rewrote the folder's ngspice
  start-up file, which holds the search path, while another ngspice read it.
  The search runs one deck at a time again. In the same run the start-up
  fault gave no figure at ss_cold, where the patched bias never starts, and
  started within 2 us elsewhere, so no row went from pass to fail; the post
  script now reads a run that never settles as the time to the record's end.

## Real-number model

- **The model's summing node sat 0.18 V off ground** in its first form, which
  compressed the OTA's input (vsat tanh(a0 e / vsat)) before its pole. An
  integrator's OTA must hold dx/dt = i/C at its output, which needs an input
  far beyond the compressed range once the pole's state is the output. The
  pole now acts on an internal state w, and the output is vsat tanh(w / vsat),
  so that the gain a0 (1 - (x/vsat)^2) falls only with the output swing.
- **Every seed read -16.6 dB** in the first model bench at tt. The OTA's
  unity-gain frequency, read where the open-loop .ac gain crosses 0 dB, came
  out as 2 GHz for OTA1, because the Miller capacitors feed the input through
  to the output when the OTA is driven from an ideal source. Heun's 0.25 ns
  step was then unstable on the virtual ground. The bench now takes GBW as the
  DC gain times the -3 dB frequency (72 MHz for OTA1 at tt), and the model
  limits its step to 0.25 / (2 pi GBW).
- **The model's l[1..6] missed the transistors' by 6.9 % rms** at tt in the
  first agree run (`signoff sim signoff/quillct.toml agree --corner tt`): the
  model grew by 0.120 a cycle where the transistors grow by 0.135. The step
  response already holds the OTA's share of the integrating capacitance, and
  the model's finite GBW added it a second time (a model with ideal OTAs grew
  by 0.134). The bench now takes that share out of C1 and C2
  (tools/model_bench.py, integrating_c), and the second run read 1.9 %, with
  l[1] 10 % high (0.2965 against 0.2695). A single-pole OTA2 answers the DAC
  step sooner than the transistor one. The row (project's own, 1 %) stays
  open in signoff/pending.
- **The model's integrators answered a step 1.3 ns (int1) and 0.6 ns (int2)
  sooner than the transistors** at tt, the third attempt on l[1..6]. The
  input step's ramp, drawn back to the value at the step, lagged it by
  3.52 and 1.90 ns in the transistors and by 2.13 and 1.25 ns in the model,
  whose virtual-ground capacitances were guesses (0.5 and 0.1 pF). The bench
  now sets Cp1 and Cp2 so that the model's own integrator equations lag as
  the transistors do (tools/model_bench.py, virtual_ground_c): 8.3 to
  13.2 pF and 0.73 to 1.32 pF over the corners. `make agree` on f8667f8
  read 1.32 (tt), 1.70 (ss_hot), 2.69 (ss_cold), 1.15 (ff_cold) and 1.85 %
  (ff_hot), against 2.06, 2.51, 4.19, 1.63 and 1.78 % before; l[1] is still
  5 to 14 % high. The row (project's own, 1 %) stays open in signoff/pending
  with its best figure, 1.15 % at ff_cold, after three attempts.
- **The open-loop replay read 228 % of x2's swing** in that first run. The
  model took the record's first line, its start state, as the first decision,
  and started with the DAC low and its clock 2.5 ns late, where the
  transistor flip-flop starts high. With the record shifted by one bit, the
  DAC started high and the first edge at 10 ns, x1 agreed to 3.9 % of its
  swing and x2 to 41.7 %: the transistors' x2 drifts upwards by about 5 mV a
  cycle, the integral of a small difference in x1's mean. A third try, made
  by hand on the second run's transistor record, started the model from the
  transistors' states at edge 16, after the first
  integrator's common-mode start, and read 9.9 % and 89.8 %, worse, because
  the model's first cycle from a rest state moved x1 by 24 mV more than the
  transistors'. It was not kept. The row (project's own, 2 %) stays open with
  its best figure.
- **The model's DC mean missed the transistors' by 0.0058 FS at ss_cold**
  (limit 0.005) in an agree run at five corners: the model read -0.39499 at
  din = -0.4 against the transistors' -0.40080. The model bench had taken the
  step runs' window from the trim search (step at 110 ns, slopes over 130 to
  170 ns). At ss, -40 C, 1.08 V the first integrator still drifted there by
  1.1e4 V/s with no step at all (a hand run, schematic first integrator), a
  quarter of a percent of the DAC step's slope but 2.5 % of the 40 mV input
  step's, so DAC1 read 1.1 % stronger than it is. The step now comes at 400 ns
  with the slopes over 430 to 470 ns, and a third run without a step takes
  the remaining drift (162 V/s) out of both. The same hand run then gave DAC1
  0.993 of the input's current, against 0.998 implied by the transistors' DC
  mean.
- **The agreement bench passed signoff's 30-minute limit** at all five
  corners in a `make agree` run on a machine loaded by other model and
  transistor runs (load average 15 to 34). Each corner is about 25 minutes
  of transistor runs on a quiet machine. The bench was given 60 minutes,
  and 90 once in CI beside the sine (signoff/quillct.toml).
- **A slewing deck read the feedthrough, not the OTA.** Each OTA as a
  capacitive inverting stage of gain 1, with a 0.4 V step at its input
  capacitor, read 529 V/us (OTA1) and 418 V/us (OTA2) at tt, where OTA1's
  tail current and Miller capacitors allow about 89 V/us. The outputs had no
  load capacitance, so the step carried them through the feedback
  capacitors: OTA2's output jumped 0.2 V the wrong way within the step's
  0.1 ns, and the rate read was that jump's. The deck was dropped. The model bench prints the model's largest
  virtual-ground excursions instead, against the input pairs' range
  (doc/datasheet.md, Real-number model).
- **The model bench's summing-network and OTA decks drove their cells from
  ideal sources**, against the rule that every bench feeds its signals
  through a real source impedance: x2 and the DAC slice's gates in the
  summing network's .op, the OTAs' inputs through E sources, and vcm in
  both. Every source now has 50 ohm in series, and the summing network's
  gain is read from the voltages at its own inputs, so the 50 ohm into its
  40 kohm does not bias g2.
- **A phasor difference could not part the circuit's third harmonic from the
  loop's own.** The model's third harmonic at -6 dBFS (-75 to -79 dBc) is
  mostly the single-bit loop's, so the circuit's share was to be read as the
  difference of the two runs' third-harmonic phasors (each against its
  fundamental), one run with the fitted OTA and input-path curves and one
  with them made linear, both without noise. Hand runs on the parameters of
  the ss_cold model bench run of 885b72f showed that the difference reads
  the loop's chaos: two linear runs whose OTA1 offsets differ by 1 uV
  differed by -88.2 dBc, and a 3 % lower OTA1 gain by -80.3 dBc, where the
  fitted curves gave -80.9 dBc. The method was not kept; the integrators'
  own errors, below, give the circuit's figure instead.
- **The circuit's third harmonic read -79 dBc at tt on an 8,192-cycle
  record** in the first form of its measurement: the model's per-cycle
  integrator errors (model/qct_model.sv, +errs) under a rectangular window,
  two seeds, hand runs on the parameters of the tt model bench run in the
  clean-clone CI run of 19e5655. The same parameters over 65,536 cycles read
  -90.6 dBc, with the bins beside the harmonic near -112 dBc. Cause: the
  errors drift slowly (flicker, the first integrator's settling), and a
  rectangular window spreads a drift over every bin, falling only as 1/k with
  the bin number, which is eight times lower in the short record. Fix: a
  periodic Hann window, which scales the coherent tone and its harmonic alike;
  the short record then read -92.8 and -89.6 dBc on the two seeds
  (tests/test_model_bench.py holds a 1 mV ramp under a -100 dBc harmonic).
- **The circuit's distortion misses its -86 dBc budget at ss_cold: -82.5 dBc**
  (`signoff sim signoff/quillct.toml model` at the five corners on commit
  1bb7321: -90.6 tt, -88.9 ss_hot, -82.5 ss_cold, -95.7 ff_cold, -91.9 dBc
  ff_hot). At ss_cold it is nearly all the first integrator's (-83.5 dBc alone,
  the second's -101.2 dBc, in a hand run of the same model on the ss_cold
  parameters of the CI run of 19e5655, which read -82.53 dBc in all as the
  bench did). Cause: each DAC step drives the first virtual
  ground by tens of millivolts before OTA1 answers, and at ss_cold OTA1 is
  both slowest (GBW 54.5 MHz against 72.2 MHz at tt) and least linear at its
  input (vl1 74.6 mV against 109.6 mV), its pair being in weak inversion. Hand
  runs of the model on the ss_cold parameters (two seeds, 8,192 cycles):
  GBW1 raised to 90 MHz read -90.9 and -91.5 dBc; vl1 made 1.5 times larger
  read -87.6 and -86.1 dBc. The remedy lies in OTA1 at the slow cold corner
  (more current or a faster stage), inside the drawn first integrator, so
  that its layout, trim table, loop fit and every row would be run again.
  The row stays open (signoff/pending, distortion). The
  SNDR row is met at ss_cold all the same (69.32 dB), the budget's other
  terms leaving room.
- **Distortion, attempt 1: OTA1's bias current 1.5 times larger fails the
  loop.** qct_bias's ib1 mirror drawn 6 um wide instead of 4 um, so that
  OTA1, the only block that ib1 feeds, runs 1.5 times its current; a hand
  copy of commit 594dca4 (`signoff sim signoff/quillct.toml headroom`, `pm`
  at the five corners, `model` at tt and ss_cold). Headroom fell to 6.0 mV
  at ff_hot and 22.1 mV at ss_hot (limit 50; 72.7 mV before), and CMFB1,
  still fed its own 10 uA, no longer held OTA1's outputs at vcm: the pm
  bench and the model bench's noise deck stopped on their balance checks at
  every corner tried, with the output common mode 66 to 71 mV off. So the
  current cannot rise at every corner alone: OTA1's loads lose their
  headroom hot, and the CMFB's range is set for the present current. The
  change was not kept. What is left is a rise at the cold corner only (a
  bias whose current falls with temperature for OTA1) or a faster OTA1 at
  the same current, each a redesign inside the drawn first integrator with
  its CMFB.
- **The model's resonance lay 2.7 to 5.3 % below the transistors' f0**
  when its Rg was first set from w0^2 = 1/(Rg C1 R21 C2) with the model's c1
  and c2 (the model's equations linearised, on the five corners' parameters
  of the clean-clone CI run of 763440d, f0 held at 180.42 kHz). Those
  capacitors have the OTA's share taken out (integrating_c), and the model's
  own OTA adds it back in the loop: above the OTA's pole its virtual ground
  moves with the output's slope, 3 to 5 % of each capacitor at f0. Fix: Rg
  from the step responses' capacitances, RC1/Rin1 and RC2/R21, which put the
  model 0.2 to 0.6 % low on the same parameters (0.32 % at tt in the hand run
  of the model bench); the bench fails beyond 1 %.

## Loop shape and distortion at the cold corner

- **The loop-shape row missed at ss_cold by 1.56 dB.** The impulse bench on
  the tree of 3365e96 with the row added (`signoff sim
  signoff/quillct.toml impulse` at the five corners, extracted int1) fitted
  k0 0.749, k1 2.07 and k2 1.0 at ss, -40 C, 1.08 V, a loss of 1.86 dB
  against the ideal loop (tt -0.044, ss_hot -0.026, ff_cold -0.206, ff_hot
  -0.273 dB). l[1] was 5 % low there after the fitted gain, though the
  impulse row read 2.30 %.
- **Attempt 1: more bias current made it worse.** qct_bias's Rs drawn 24 um
  instead of 30 um (ib1 8.5 uA at ss_cold against 6.45, 14 uA at tt) in a
  hand copy: the same bench at ss_cold fitted k0 0.738 and lost 1.99 dB. The
  OTAs' speed was not what held l[1] low. Not kept.
- **Cause: the DAC slice's step at the bench's reduced references.** The
  impulse bench runs at references of vcm +- 25 mV, as the specification's
  loop-response row asks, where every DAC switch sits near its threshold:
  at ss, -40 C, 1.08 V the switches read 322 and 206 ohm there against 41
  and 28 ohm at 0.85 and 0.35 V (hand runs of the slice). When d changes, the main switches' gates
  dump their channel charge into vp and vn against the step, and Ron lets
  about Ron/Rd of it, 1 %, into Rd, which at a 50 mV step reads as a late step. A
  hand deck (one qct_dac slice driven by 100 ps edges, each output through
  33.5 kOhm into an ideal virtual ground at 0.6 V; the area that the
  differential current lacks against an ideal step, over the step) read
  1.28 ns at tt, 1.75 ss_hot, 2.33 ss_cold, 0.92 ff_cold and 0.90 ns ff_hot
  at the reduced references, against 0.32, 0.46, 0.48, 0.24 and 0.25 ns at
  0.85 and 0.35 V. The ss_cold-tt difference, 1.05 ns, is 4.2 % of a
  period, nearly all of l[1]'s deficit; the fit at tt had absorbed tt's
  1.28 ns into k0, so the modulator itself, at its full references, ran
  with k0 high at tt, by about k1 times 0.96 ns over the period, 0.08 (an
  estimate from the ideal loop). Variants of the slice in the same deck:
  the PMOS switches' bodies on their sources, 1.16 ns tt and 2.09 ns
  ss_cold (not kept); drivers twice as wide, later still (not kept).
- **Attempt 2: dummy switches.** Each output carries two dummies of half the
  main switches' size, source and drain on the output, gates on the
  opposite phase (ip/qct_dac.sp). In the hand deck: 0.30 ns tt, 0.41
  ss_hot, 0.43 ss_cold, 0.19 ff_cold and 0.18 ns ff_hot at the reduced
  references, 0.32, 0.46, 0.47, 0.23 and 0.25 ns at the full ones, so the
  bench now sees the DAC as the modulator runs it. Dummies of 3/4 and full
  size over-cancel (-0.02 to -0.13 and -0.28 to -0.50 ns). After `make fit`
  (Rd2 33.90, Ra 6.04, Rb 33.96 kOhm) the impulse bench at the five corners
  read 0.07 to 1.50 % and shape losses of -0.105 tt, -0.158 ss_hot, 0.299
  ss_cold, -0.116 ff_cold and -0.360 dB ff_hot (k0 0.829 at ss_cold).
- **Distortion, attempt 2: OTA1's 9 pF Miller capacitors made 6 pF.** OTA1
  then reaches 68 to 74 MHz at ss_cold (schematic; 52 to 55 before), and the
  model bench at ss_cold read -88.5 dBc against -81.5 (schematic, `signoff
  sim ... model --corner ss_cold --schematic`). But the common-mode loop of
  CMFB1 fell to 51.7 deg at ff_hot (pm bench, schematic; limit 55): its
  unity gain rose from 16 to 22 MHz. Tried and not kept: CMFB1's bypass
  capacitors two and three times larger (52.2 and 51.0 deg, the zero moves
  the unity gain up further); the CMFB1 pair degenerated by 500 ohm
  between halves of its tail (57.8 deg, but the output common mode at the
  crossing ff_wcs_hot stood 22.7 mV off vcm against the pm bench's 20 mV
  check, 15.1 mV before), 1 kOhm (off vcm at ss_cold and ff_hot). Kept:
  OTA1's tail mirror and CMFB1's output diode at L 1u instead of 2u (same
  W/L), which moves the pole of their 2.9 pF of gates from about 55 MHz to
  four times that: 67.6 deg at ff_hot and 14.2 mV at ff_wcs_hot
  (schematic).
- **The faster OTA1 moved C1's trim off centre.** `make trim` then read
  code 3 at -4.2 % at tt (-2.5 % before), and at trimset 2 (ff, bcs) the
  best code was code 7 with the error still falling, so the search
  refused. The integrator's own lag had been part of Cnom. Fix: the C1 unit
  drawn 26.44 um square instead of 26.21 (1.76 % more), after which the
  codes were those of before (tt -2.6 %, ff bcs +1.2 % at code 7).
- **Attempt 3 on the loop shape: OTA2 at 1.0 pF.** After the changes above
  and `make fit` (Rd2 34.45, Ra 6.08, Rb 33.92 kOhm) ss_cold's shape loss
  read 0.347 dB (k0 0.822). Per-path responses (tools/impulse.py's
  path_responses by hand at tt and ss_cold, schematic) showed int2's
  first-cycle share of its DAC step at 0.349 of its steady value at ss_cold
  against 0.383 at tt, about 3.4 % of l[1], and C2's trim residual 2 %
  apart (code 3 at +1.9 % at tt, code 0 at -0.2 % at ss), which the trim's
  step of 6.5 % cannot remove. OTA2's Miller capacitors went from 1.4 to
  1.0 pF (OTA2 92 to 99 MHz at ss_cold against 69 to 74). Its common-mode
  loop then read 54.9 deg at ff_cold (0.8 pF: 48.2), until the CMFB2
  diodes and OTA2's loads went to L 0.5u at the same W/L, a quarter of the
  gate area at cmc: 79.0 deg worst (schematic). `make trim` kept every code
  (C2's residuals 1.3 % lower), `make fit` gave Rd2 34.79, Ra 5.99 and Rb
  34.01 kOhm.
  The impulse bench at the five corners (`signoff sim signoff/quillct.toml
  impulse`, extracted int1) then read 0.08 to 1.60 % and shape losses of
  -0.061 tt, -0.120 ss_hot, 0.339 ss_cold, -0.178 ff_cold and -0.269 dB
  ff_hot (k0 0.822 at ss_cold): OTA2's speed moved ss_cold's loss by under
  0.01 dB. l[1] after the fitted gain reads -0.06 % tt, +0.92 % ss_hot,
  -1.31 % ss_cold, +0.71 % ff_cold and +2.83 % ff_hot (-5 % at ss_cold
  before). The row stays open after these three attempts
  (signoff/pending, shape_loss), with 0.299 dB its best figure; k0 was not
  raised, which would take ff_hot's l[1] further up.
- **The distortion row is met** by attempt 2 with the changes above: the
  model bench at the five corners (`signoff sim signoff/quillct.toml model`,
  extracted int1) reads the circuit's third harmonic at -95.5 tt, -93.6
  ss_hot, -89.8 ss_cold, -102.0 ff_cold and -94.5 dBc ff_hot, and SNDR 69.46
  to 69.99 dB. The pm bench reads 68.6 / 66.3 / 85.0 / 79.0 deg worst
  (OTA1, CMFB1, OTA2, CMFB2), headroom 72.6 mV (ff_hot) and noise 14.68 uV
  (ss_hot), all at the five corners with the extracted int1, run before
  the last fit's resistor values (Rd2 34.45, Ra 6.08, Rb 33.92 kOhm).
- **The transistor sine at ss_cold stops with 'Timestep too small ...
  trouble with node "vrefp"'**, 8.29 us in on the tree of 3365e96 and
  8.39 us in on that of 763440d (`make sine CORNER=ss_cold`, trtol 30, 1 ns
  largest step). Hand runs of the same deck with every node saved over the
  last 86 and 26 ns before the stop show nothing at the references: vrefp
  and vrefn stay at 0.8469 and 0.3530 V within 0.1 mV, the DAC slices do not
  switch (they switch after the falling edge), and no current steps through
  the 50 ohm. Both stops fall 0.9 to 1.2 ns after a rising clock edge, while
  the comparator resolves an input of 1 to 4 mV: its outputs op and on
  fall together to 0.6 V before they split, and ngspice, whose truncation
  test trtol 30 has let its step grow to 0.19 to 0.28 ns through the slow
  regeneration, then fails Newton's test at every smaller step, down to
  1e-21 s, where vrefp's 100 pF alone would hold it to 1e-11 V per ampere.
  ngspice's convergence test stops at the first node, in its order, that
  fails, and vrefp is the first node of the deck that no source holds; the
  failure points to a device
  evaluation that does not converge in that state, not to the reference
  node, and which device was not found. The circuit draws no shoot-through
  and the references need no on-chip decoupling for this, so neither was
  added. The comparator at ss, -40 C, 1.08 V takes 1.62 ns at 1 mV (`make
  cmpff`), the slowest regeneration of the five corners, which is why only
  ss_cold stops. Hand runs of the ss_cold deck of 763440d with a largest
  step of 0.25 ns stopped the same way 45.2 us in; with 0.15 ns it ran past
  42.6 us and was stopped by hand for time. The whole modulator does not yet
  run through at ss_cold (signoff/pending, sine_ss_cold).
- **The trim table and the drawn first integrator disagree at ss_bcs.** At
  the crossings ss_bcs_cold and ss_bcs_hot (`signoff sim
  benches/crossings.toml impulse` on 763440d) the impulse bench's own trim
  search on the extracted first integrator chose C1 code 6 (-2.4 %), while
  benches/trim.inc holds code 7 (+2.6 %) for trimset 3, so the bench gave no
  figure there. Cause: `make trim` searches the schematic, and the
  extraction reads about 1.6 % more RC at that crossing, which takes it
  across the half-step between codes; the re-centred C1 unit left trimset 3
  at +2.6 %, 0.7 % from that half-step. Not mended: the search would have to
  read the extraction (signoff/pending, crossing_trim_ss_bcs). The five
  locked corners' codes agree.
- **Two planted faults were no longer caught** in the clean-clone CI run of
  763440d (`bash .ci/run`; the spec rows as expected, faults 2 of 4). The
  flipped flip-flop edge (tests/faults/ff_rising_edge.patch) made the
  impulse bench exit with an error, since no positive loop shape fits a
  flipped loop (k0 -0.166, k1 0.304, k2 0.114 at tt), so the impulse row had
  no figure to fail. Fix: the bench prints a line without figures for the
  shape (tools/impulse.py, shape_report) and keeps its loop-response error,
  which fails the impulse row; the shape row reads as not measured. The
  bias start-up slip (tests/faults/startup_slip.patch) still started within
  2 us at four corners, and at ss_cold the copy on the 10 us ramp stopped
  with 'Timestep too small' at its vrefp pin 6.96 us in, so no item went
  from pass to fail. The startup deck had no decoupling at the reference
  pins, unlike benches/fixture.inc. Fix: the board's 100 pF at each copy's
  vrefp, vrefn and vcm pins; a hand run of the patched ss_cold deck then ran
  through and read 13 us (its forced copy never started), and the unpatched
  bench reads 0.038 to 0.073 us at the five corners as before.

## Second harmonic at 125 C

- **The DAC switched later for a falling bit than for a rising one.** The
  transistor sine at ss, 125 C, 1.08 V read a second harmonic of -74.4 dBc
  (CI deck on 3365e96), where no perturbed start of the ideal loop on the
  same record reaches -77.6 dBc. The dacdelay bench (`signoff sim
  signoff/quillct.toml dacdelay`, extracted int1), run on the tree of
  1d76699, read the area-equivalent delay 13.5 ps later for a falling bit at
  tt and 14.6 ps at ss_hot (mid-level crossings 6.0 and 18.0 ps). Cause: the
  flip-flop made qb from its slave node s and q from s through one more
  inverter, so q lagged qb by 42 ps (tt) in both directions. Each slice's vp
  follows qb and its vn follows q, and each output's dummy switches are
  driven from the other half, so the main switches' charge kick on one
  output was taken back 42 ps late. The kicks differ by direction (the
  vrefp side is PMOS-weighted, the vrefn side NMOS-weighted), so what was
  left differed too. The flip-flop's own q and qb differ by only 3 to 6 ps
  between directions.
- **Attempt 1: a slave written on both sides.** sb was written from a second
  master output, mbb = not mb, through a transmission gate like s's, with
  cross-fed keepers, and qct_top gained the output buffer's input inverter
  on qb so that q and qb carry the same load. A hand run of the dacdelay
  deck at tt (schematic int1) read 1.06 ps, but q and qb still differed by
  12 to 18 ps between the two halves in both directions: s's write disturbed
  mb through its charge sharing, and mbb, an inverter of mb, carried that
  into sb's write.
- **Attempt 2, kept: one driver for each half.** s is written from ws = not m
  and sb from wsb = not mb, so each half's write disturbs only its own
  driver's output (ip/qct_ff.sp). The bench reads 1.40 ps at tt, 1.29
  ss_hot, 2.18 ss_cold, 1.09 ff_cold and 1.11 ps ff_hot (`signoff sim
  signoff/quillct.toml dacdelay`, extracted int1, on the tree of this
  change), against the project's 4 ps. The charge each
  direction draws from the references and the common mode it leaves at the
  slices' outputs now match within 2 % and 1 mV ns at tt. The cost is one
  inverter ahead of the slave: the setup time reads 198 ps at tt and 272 ps
  at ss_cold (tables/delay_ff_*.csv, 96 and 170 before) in a half period of
  12.5 ns, and q now comes one inverter earlier.
- **A largest step of 20 ps** reads the same skew as 5 ps within 0.1 ps (hand
  runs at tt), at a third of the time, so the bench uses 20 ps.
- **The loop-shape row is met with the balanced flip-flop.** In the
  clean-clone CI run of 87684a7 the impulse bench (extracted int1) fits k0
  0.849 at ss_cold (0.822 before) and the shape losses read -0.219 tt, -0.380
  ss_hot, -0.037 ss_cold, -0.182 ff_cold and -0.243 dB ff_hot, so the
  pending row went. The flip-flop and its twin load on qb are the only
  circuit changes since the run of 763440d; which part of the DAC's step
  moved k0 was not separated. l[1] after the fitted gain now reads +1.0,
  +1.8, 0.0, +1.6 and +3.3 %.
- **The model's planted fault gave no figure** in that run: under the
  summing-network slip (tests/faults/model_sum_slip.patch) the running
  modulator at a zero input changed its bit less often, and the DAC-delay
  read that the model bench makes found two rising and three falling bits
  where it asked for three of each, so the model bench exited and the SNDR
  row had no value. Fix: two of each are enough (benches/dacdelay_post.py);
  the five corners read five or six of each.
- **The transistor sine at ss_hot stopped** with 'Timestep too small ...
  trouble with node "vrefp"' 14.26 us in with the balanced flip-flop (`make
  sine CORNER=ss_hot`, trtol 30, 1 ns largest step), where the tree of
  1d76699 ran the same deck past 22 us. Saving every node over the last 2 ns
  showed the flip-flop still and the comparator regenerating, 0.75 ns after
  the rising edge, as in the ss_cold stops: the bit sequence differs, so the
  loop reaches another hard point. With itl4 = 100 it stopped at the same
  point, with a 0.5 ns largest step at 40.0 us, with reltol 1e-3 at 92.8 us.
  The node named is the deck's first node behind 100 pF. A reading that
  fits, not shown inside ngspice: once the step has been cut below a
  picosecond, the capacitor's companion conductance, C/h, turns rounding in
  its voltage into a current error above abstol (1 pA), so Newton's test
  can no longer pass there. With abstol 1 nA and chgtol
  1e-14 C the ss_hot deck ran through 104 us (hand run, extracted int1):
  71.86 dB and a second harmonic of -79.2 dBc (third -78.9), against the
  ideal loop's 66.55 to 72.33 dB and -86.2 to -77.5 dBc (5 to 95 %, median
  -81.7) over 200 perturbed starts on the same record; 68.92 dB and -74.4
  dBc before. The CI deck at tt keeps its defaults, with which it ran
  through in the same CI run (67.49 dB, second harmonic -77.8 dBc).
  The ss_cold deck with the same abstol and chgtol (hand run on 87684a7)
  passed its former stop at 8.39 us but stopped 39.0 us in, so abstol alone
  does not carry every corner through (signoff/pending, sine_ss_cold).

## Resonator mode

- **The references coupled x2 into the first integrator's DAC.** The first
  f0 deck wired int1 and int2 itself with one reference node for both
  references and read 184.3 kHz at tt (schematic). Wired through qct_top,
  with vrefp and vrefn each behind the bench's 50 ohm, it read 160.3 kHz,
  13 % low, at the edge of its row. With the static bit and a 1 mV input,
  int1's DAC slice put -0.318 mV across its outputs (31 nV with one node).
  Cause: the summing network's Ra + Rb (40 kohm a side) runs from x2 to the
  direct-path DAC's outputs, so each reference supplies a current that
  follows x2, and the 50 ohm turns it into a difference between the
  references. int1's slice, whose bit is always the direct path's inverse,
  hands that difference to the first integrator: a resonator term of the
  wrong sign, 0.24 of Rg's, in the textbook loop too, where it amounts to
  about 1.2 dB of quantisation noise (|NTF|^2 weighted over the band, the
  sum that gives T5's 65.2 dB at full strength). It is a linear term, since
  the sign of the two bits' product never changes, so the dc and sine rows
  could not show it. Fix: cross arms in qct_sum, x2n to v0p and x2p to
  v0n, each Ra + Rb in the same rppd segments, so that each DAC output
  draws only x2's common mode. f0 then reads 184.2 kHz through qct_top
  (hand runs of benches/f0.sp at tt, schematic int1). OTA2 carries 20 kohm
  a side instead of 40; the trim search still picks codes 3 and 3 at tt and
  the loop response reads 0.43 % (`python3 tools/impulse.py --corner tt`,
  schematic).
- **The pm bench read OTA2's margin as -267.7 deg** with Rg fed from int2's
  output (hand run at tt, schematic). Through int2 and int1 Rg closes the
  180 kHz resonance inside the broken loops, whose phase then starts from
  another branch. Fix: in the pm bench Rg's far end sits at vcm, as x2, an
  OTA output, is an AC ground at the crossovers; OTA2 then reads 92.4 and
  88.6 deg at codes 0 and 7.
- **Two dc runs stopped at ff_cold and ff_hot** in the clean-clone CI run of
  fa2435f: 'Timestep too small ... trouble with node "vrefp"' at 3.59 us
  (ff_cold, +0.4 FS) and 4.34 us (ff_hot, -0.4 FS), in the dc bench and in
  the agree bench's copy of the deck, so dc_mean, model_agree and both
  agreement rows had no value at those corners. It is the stop that the
  transistor sines met at 125 C and -40 C (Second harmonic at 125 C, above):
  the resonator mode's loop takes other bit sequences and reaches another
  hard point. Fix: abstol 1 nA and chgtol 1e-14 C in benches/dc.sp, the
  options that carried the ss_hot sine through. With them the four ff runs
  finish and read 0.000048 and 0.000194 FS at ff_cold (-0.4, +0.4) and
  0.000194 and 0.000315 FS at ff_hot (`signoff sim signoff/quillct.toml dc
  --corner ff_cold,ff_hot` on the tree of 519ff3f with the deck changed,
  extracted int1). At tt, ss_hot and ss_cold the same deck reads 0.000073
  and 0.000194, 0.000315 and 0.000315, 0.000048 and 0.000048 FS, and the
  textbook loop at tt 0.001042 at both inputs (`signoff sim ... dc --corner
  tt,ss_hot,ss_cold`, same tree), with no stop. The agree bench, which runs
  the same deck, was not run again. The overload and mode-switch decks keep
  the former options, with which they ran.
- **The planted wrong-sign fault gave no figure.** With x2 fed back the wrong
  way the f0 deck's operating point latched at the rails and the deck
  stopped, so the f0 row had no value. signoff counts a fault as caught only
  when its row goes from pass to fail, so the fault failed in the same CI
  run. Fix: a bench-only servo (a 1e9 s low-pass, open over the sweep) moves
  the input's DC to hold x2 at 0, and benches/f0_post.py reads f0 with its
  sign from 1/(x2/u), a line in w^2 whose intercept gives s w0^2. The peak
  of |x2/u| is printed beside it. Hand runs at tt (schematic): 184.29 kHz
  with the right sign against a peak at 184.21, -184.38 kHz with the fault's
  patch, 5.65 kHz with the mode pin low (the integrators' leaks alone).
  The planted fault reads -184.12, -177.40, -183.31, -186.75 and -179.40 kHz
  at tt, ss_hot, ss_cold, ff_cold and ff_hot, below the row's 156.9 kHz, in
  the patched runs of `signoff run ... --only faults` on the same tree. That
  run stopped at its 60-minute time-out before any verdict, on a machine
  shared with other runs, so the fault's catch is not shown by signoff yet.
  `signoff sim` at the five corners (the tree of 519ff3f with the new deck
  and post, extracted int1): 183.94, 177.49,
  183.06, 186.50 and 179.64 kHz, against peaks of 183.89 to 186.45 kHz in
  the CI run.
- **CI took about 110 minutes** in that run, past the 100 that it aims at:
  the spec rows 4,761 s, bounded by the agree bench at about 80 minutes,
  and the six faults 1,677 s. The textbook loop's four model records at
  every corner, in the model bench and again in the planted model fault,
  add about 9 core-minutes a corner, and the agree bench's runs at nice 10
  slowed beside them. Not mended yet.
