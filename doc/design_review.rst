Second review of the plan
=========================

Three cases found by reading the plan and the specification, each checked
here with the shortest run that shows it. The first design review's findings
(R1 to R12) and their tests are in doc/review.md.

S1. Distortion missing from the SNDR model
------------------------------------------

The model's parameters (RC, OTA gain, GBW, lag, offsets, delays, DAC levels,
noise) hold no large-signal term: no OTA compression, clipping, slewing or
nonlinear input path. A third harmonic at -66 dBc at a cold slow corner would
take 68.8 dB from the model to 64.2 dB in silicon, and no transistor row sees
it: the transistor sine runs at tt alone, and a cubic term moves the +-0.4 FS
DC mean by only about 0.0005.

Status: not built yet (the model comes later), and listed in signoff/pending
as ``distortion_corners``. Rule for the model: at every corner, the
integrators' large-signal transfer on transistors (input path, OTA
compression, clipping, slewing) is measured with a tone below 104 kHz, so that
its third harmonic falls in band, and carried into the model. The transistor
sine bench already uses a tone at 87.9 kHz (bin 9 of 4096), whose third
harmonic (263.7 kHz) lies in the band.

S2. An always-on switch in series with Rin1
-------------------------------------------

The plan matched the DAC's switch with an always-on switch at the input end
of Rin1. That switch follows the input, 0.475 to 0.725 V per side at -6 dBFS,
where a transmission gate has least overdrive at 1.08 V, slow, -40 C.

Run: ``make switches`` (benches/switches.sp, schematic, ss, -40 C, 1.08 V): a
replica of the DAC's two main devices with gates on changes from 176 to
682 ohm over that range, 506 ohm against the 13 ohm that -76 dBc allows
(third harmonic about dRon/(4 Rin1), here about -44 dBc).

Status: fixed. qct_int1 has no switch in Rin1; Rin1 is lengthened by the DAC
switch's nominal Ron instead (82 ohm at tt, the mean of the two switches of
qct_dac). The DAC's own switches see fixed references only (126 ohm at
0.85 V, 83 ohm at 0.35 V in the same run).

S3. A bias that never starts can print 0 us
-------------------------------------------

With the band taken about the bias's own final current, a bias that falls
back to its zero-current state sits inside its own band and prints 0 us.

Status: fixed in benches/startup.sp: the 2 % band is centred on the live
bias current found by a separate run at the same corner (the supply already
up, a live initial state), and a run whose final current lies outside that
band prints no t_us, so the row fails. Run: the planted fault
tests/faults/startup_slip.patch (start-up sense device on the supply) leaves
the forced zero-current run dead at ss, -40 C, 1.08 V; the bench then prints
no figure and the startup row fails there.
