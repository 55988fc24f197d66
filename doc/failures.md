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
  Fix: second stage 216u (VSG 0.43 V): 59.7 dB unloaded, still 0.3 dB under the
  60 dB budget there (a budget, not a locked row).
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
  128 ohm at ss, 125 C.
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
  of which about 155 fall within 2 ns of a clock edge. The whole 4,232-cycle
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
