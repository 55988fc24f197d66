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
  reltol 1e-3, 1 ns largest step and the KLU solver: 0.38 s a cycle (the same
  0.5 us in 7.7 s); the dc run at tt takes 2 min 13 s.
- **The integrators' RC read 4.4 % (int1) and 5.4 % (int2) above design at code 3, tt**
  (make trim). Cause: the finite loop gain-bandwidth of the OTA adds about
  2/omega_u (3.7 ns at 85 MHz) to the effective RC of an integrator whose DAC
  resistor also loads the virtual ground. Consequence: the bank's range, meant
  for the R and C corners alone, falls short at ff with bcs passives.
