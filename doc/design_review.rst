Design review
=============

quillct was reviewed four times: the plan before any circuit (R1 to R12), the
plan against the specification once more (S1 to S3), the plan after the
first circuit met every transistor row at the first four corners (N1 to N10),
and the model's worst corner with the resonator mode (T1 to T10).
Each finding is listed with the case that fails without its fix, the fix, the
test or run that shows it and its result. No limit of the specification was
eased by any fix.

A finding is of high severity when the circuit would miss the specification
or a row would judge it wrongly with nothing to show it, of medium severity
when a budget, a margin or the reach of a check falls short, and of low
severity when it costs time only.

Runs are schematic-level ngspice unless a result says otherwise. "CI run of
20716ec" is ``make test`` on a clean clone of commit 20716ec (``bash .ci/run``),
whose figures the README's results table held before the first integrator was
redesigned. "Runs of 5a9ff9c" are ``signoff sim signoff/quillct.toml BENCH``
at the five locked corners on commit 5a9ff9c, with the first integrator
extracted from its layout; "runs of 763440d" are the same on the circuits of
commit 763440d (hand runs on its tree before it was committed, whose netlists
differ from it in comments only).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 12 20 6 20 18 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Pin load sets tau
     - qct_ff drives the pins and the DACs: 0.5 pF on out adds about 0.08 T and
       l[1] drops 10 %.
     - high
     - qct_obuf isolates the pins. The flip-flop drives only the three DAC
       slices and the buffer.
     - impulse bench with qct_obuf and 1 pF on out and outb; dc and sine load
       out and outb with 1 pF.
     - impulse row met at the four corners of the CI run of 20716ec. Flip-flop
       clock-to-q 178/179 ps at tt and 288/291 ps at ss, -40 C
       (tables/delay_ff_*.csv).
   * - R2
     - OTA lag is not one tau
     - At 100 MHz GBW each integrator lags about 0.11 T, so the k2 path
       arrives 0.22 T late and k1 0.11 T: l = 1.73, 2.8, 3.8 ..., 4.5 % rms
       before trim.
     - high
     - Rd2 and Ra/Rb from a least-squares fit of the per-path pulse responses
       simulated on transistors (tools/loop.py fit).
     - ``make fit`` at tt, recorded in doc/loop.md; impulse row at every
       corner.
     - ``make fit`` on the redesigned first integrator: Rd2 33.51 kOhm, Ra
       6.39 kOhm, Rb 33.61 kOhm, residual 0.016 %. Runs of 5a9ff9c: 0.12 % tt,
       1.55 % ss_hot, 3.64 % ss_cold, 0.84 % ff_cold, 1.59 % ff_hot.
   * - R3
     - Loop-response sign and pulse undefined
     - A loop flipped in polarity fits a negative gain at 0 % error, and q/qb
       have no zero state.
     - high
     - l[n] = -(y1 - y0)/2 per unit DAC step from two runs that differ in one
       bit, sampled 50 ps before each rising edge, gain held at 0 or above,
       references reduced symmetrically about vcm.
     - tests/test_loopresp.py (known response, doubled amplitude, flipped
       sign, garbled, short, missing and gapped files) and tests/test_impulse.py
       (pattern, PWL, sample times).
     - Tests pass. A flipped loop reads 100 %. A flipped bit direction read
       100 % on transistors before it was mended (doc/failures.md).
   * - R4
     - Offset not referred to the modulator input
     - Rin1 = Rd1 doubles the OTA offset at the input. Sized as the OTA's own
       1.5 mV sigma, the 20-seed maximum is 6 to 7 mV and the row fails 61 %
       of draws.
     - high
     - offset_mv is the input that nulls x1's mean slope with the DAC
       toggling. OTA1's sigma at most 0.75 mV.
     - benches/offset.sp, offset row over 20 seeds.
     - Runs of 5a9ff9c, 20 seeds at tt: worst 0.80 mV (sample 3). The
       first cut read 3.18 mV (CI run of 20716ec).
   * - R5
     - Switches without overdrive at ss, -40 C, 1.08 V
     - DAC NMOS at 0.35 V has about 60 mV of overdrive (2.5 kOhm, 5 % of Rd).
       Trim switches at 0.6 V need Vtn + abs(Vtp) of 1.22 V, more than the
       supply.
     - high
     - Longer-L transmission gates. DAC Ron at most 1 % of Rd, trim-switch
       zero at 5 GBW or more.
     - ``make switches`` (benches/switches.sp) at ss, -40 C, 1.08 V; dc and
       impulse rows at ss_cold.
     - On the redesigned DAC and first integrator: DAC switch 42 ohm at
       0.85 V and 28 ohm at 0.35 V (under 1 % of Rd1's 5.57 kOhm), one trim
       unit's gate 289 ohm at 0.6 V (a zero at 530 MHz with the 1.035 pF
       unit). dc and impulse rows met at ss_cold in runs of 5a9ff9c.
   * - R6
     - Comparator and flip-flop share the falling edge
     - 1 mV resolved in 12.5 ns uses the whole half period, and a near-zero
       input reaches the flip-flop at mid-rail with a variable delay.
     - high
     - Budget: 1 mV latched by T/2 - (setup + 1 ns) = 11.33 ns at ss_cold. A
       10 uV input must never leave the flip-flop at mid-rail.
     - ``make cmpff`` (benches/cmpff.sp) at ss, -40 C, 1.08 V with 1 mV and
       10 uV inputs.
     - Decision 1.62 ns at 1 mV and 2.66 ns at 10 uV against 11.33 ns; q
       within 0.03 mV of a rail 1 ns after each falling edge; no wrong bit.
       cmpff times the first latch output to cross. The comparator's delay
       table (tables/delay_cmp_ss_cold.csv) reads 1.70 ns at 1 mV because it
       times q rising, which follows qb's fall.
   * - R7
     - Figures that fail a working circuit
     - A signed dc error fails a lone max by its sign. A 10 us ramp settles
       before its end, so the time is negative or the measurement finds
       nothing.
     - high
     - Print abs(err), abs(Vos) and max(0, last exit - ramp end) after the
       final value is found in its band.
     - tests/test_winmean.py, tests/test_posts.py,
       tests/test_startup_post.py (worst run in each position),
       tests/test_trim.py.
     - Tests pass. CI run of 20716ec: startup worst 0.072 us (ss_cold).
   * - R8
     - Undefined starting state
     - Integrators have no DC path, so .op rails an OTA and .ac finds no
       crossing. Latches can settle at mid-rail. A failed .op silently becomes
       a transient.
     - high
     - .ic on latches and integrator outputs (benches/start.inc). The pm bench
       adds a DC path open at loop frequencies and prints nothing unless
       abs(op - on) < 20 mV and the common mode is within 20 mV of vcm.
       Startup runs from a forced zero-current state.
     - pm bench's operating-point check; startup's forced run; the
       overload-recovery run from saturated integrators.
     - pm's checks pass at tt, ss_hot and ff_hot in ``signoff sim`` runs on
       the OTA1 redesign (common mode within 9 mV of vcm). Startup's forced
       run met at the four corners of the CI run of 20716ec. The
       overload-recovery run (benches/overload.sp, ``make crossings``, ip/ of
       75ac6f7, extracted int1): both integrators started at full swing of
       either sign with din = +-0.4 FS, at ss_cold and ff_hot. All eight runs
       met, worst err 0.00092 FS against 0.02 FS (doc/crossings.md).
   * - R9
     - The trim code reaches no other bench
     - dc, sine and pm run ss and ff at one code. At ff_cold an RC of 0.80
       pushes x2 56 % over its swing.
     - high
     - benches/trim.inc, generated by ``make trim`` and read through the
       corner param trimset. The impulse bench runs the search again and fails
       on another code or on an end code with the error still falling.
     - impulse bench's cross-check (tools/impulse.py, tested in
       tests/test_impulse.py with made-up search results); trim table header.
     - The search agreed with the table at the five corners in runs of
       5a9ff9c. Residuals within 2.6 % (benches/trim.inc).
   * - R10
     - SNDR budget cannot reach 68 dB
     - The ideal loop's quantisation noise alone gives 70 dB at -6 dBFS. With
       a 50 uV thermal budget the total is 67.5 dB.
     - high
     - A lower noise budget, carried into the model (see N1, N2).
     - Model SNDR row at every corner with .noise-estimated noise.
     - Not built yet (the model and the noise estimate).
   * - R11
     - RC trim steps and drift
     - 0.78 to 1.24 in 8 codes is 8.4 % steps at the low end. With +2.05 %
       drift to 125 C the error reaches 6.2 %, about 5.5 % rms at ss_hot.
     - medium
     - Bank 0.80 to 1.27 with code 3 nominal, drift from 27 C booked, OTA lag
       fitted (R2).
     - impulse row at ss_hot; trim table.
     - Codes 3/3 tt, 0/0 ss, 7/6 ff (11 fixed units in C1 since the redesign).
       Runs of 5a9ff9c at ss_hot: 1.55 % trimmed, 8.08 % at code 3.
   * - R12
     - Simulation time
     - The model bench would re-run block and transistor DC runs, about
       9 minutes a corner and 190 core-minutes for CI.
     - low
     - Model split into SNDR and agreement benches, the sine started first,
       the dc run's cost per cycle measured.
     - CI wall time in the README; sine row at 4,096 cycles, limit 64 dB.
     - dc about 1 to 1.4 s a cycle at a 100 ps largest step. The sine runs
       4,168 cycles (64 + 4,096 + 8, benches/sine.sp's 104.21 us stop) at
       reltol 1e-4 and a 1 ns largest step: 74 minutes in the CI run of
       20716ec, whose wall time was 88 minutes, and 87 minutes beside the
       model and dc runs in the clean-clone run of 02dc8d0 (5,473 s in all).
       The 30-minute aim is not met.
   * - S1
     - Distortion missing from the SNDR model
     - The model holds no OTA compression, clipping or slewing. A third
       harmonic at -66 dBc at a cold slow corner would take 68.8 dB to
       64.2 dB, and only the tt sine sees distortion.
     - high
     - At every corner the integrators' large-signal transfer is measured on
       transistors with a tone below 104 kHz and carried into the model.
     - Model bench.
     - Partly built (signoff/pending, distortion_corners). At every corner
       the model bench carries each OTA's DC transfer (compression and
       clipping), each input pair's linear range (gm vl tanh(e/vl), vl 70 to
       167 mV) and each Rin1 arm's cubic term into the model
       (``signoff sim signoff/quillct.toml model`` at the five corners,
       commit 885b72f: the arms' third harmonic is -160 dBc at -6 dBFS). The
       virtual grounds move by up to 30.2 mV, and the pairs' curves took
       0.25 to 0.41 dB off the model's SNDR. The model's third harmonic,
       -75.2 to -79.1 dBc, is mostly the loop's own: with linear OTAs the
       model read -77.9 dBc at tt (hand run on 73f9f72). The circuit's own
       share, the third harmonic of the integrators' per-cycle errors
       referred to the input (h3_circuit_dbc, a project row at the budget's
       -86 dBc), read -90.6 (tt), -88.9 (ss_hot), -82.5 (ss_cold), -95.7
       (ff_cold) and -91.9 dBc (ff_hot) in ``signoff sim
       signoff/quillct.toml model`` on commit 1bb7321: unmet at ss_cold,
       where OTA1 is slowest and its pair least linear (signoff/pending,
       distortion; one attempt recorded: OTA1's current 1.5 times larger
       lost headroom hot and CMFB1's balance, doc/failures.md). No
       transistor tone below 104 kHz runs at every corner, and the
       transistor sine's tone (87.9 kHz) puts its third harmonic in band.
   * - S2
     - An always-on switch in series with Rin1
     - The switch follows the input, 0.475 to 0.725 V a side at -6 dBFS, where
       a transmission gate has least overdrive: about -44 dBc third harmonic.
     - high
     - No switch in Rin1. Rin1 is lengthened by the DAC switch's nominal Ron.
     - ``make switches`` at ss, -40 C, 1.08 V.
     - On the circuit of commit 5ac0b47 a replica of the DAC's two main
       devices, gates on, changes from 176 to 682 ohm over that range, against
       13 ohm for -76 dBc. qct_int1 has no switch in Rin1.
   * - S3
     - A bias that never starts can print 0 us
     - With the band centred on the bias's own final current, a dead bias sits
       inside its band.
     - high
     - The 2 % band is centred on a live copy's final current at the same
       corner, and a run that ends outside it prints no t_us
       (benches/startup_post.py).
     - Planted fault tests/faults/startup_slip.patch; tests/test_startup_post.py.
     - The fault was caught in the CI run of 20716ec. With the post script the
       patched copy prints no t_us at ss_cold (``signoff sim``), and the tests
       pass.
   * - N1
     - In-band noise far over budget
     - .noise at ss, 125 C, 1.08 V: 47 uV from 100 Hz, OTA1's PMOS loads
       38 uV (nearly all flicker). With quantisation at 60 uV the model row
       reads about 66.6 dB.
     - high
     - Noise budget 16 uV at the worst corner, flicker included: Rin1 = Rd1
       near 6 kOhm, C1 near 15 pF a side, OTA1 at 7 uV or less.
     - Noise bench at every corner (a project row, 16 uV), after one MOS's
       and one bare rppd's noise densities were checked by hand
       (doc/failures.md).
     - Runs of 5a9ff9c, .noise estimate: 11.9 uV tt, 14.6 uV ss_hot, 10.8 uV
       ss_cold, 9.8 uV ff_cold, 13.3 uV ff_hot. At ss_hot OTA1 gives 6.0 uV
       and the four input arms 12.9 uV.
   * - N2
     - The SNDR budget did not close
     - The ideal loop reads 69.35 dB at the sine's tone and 68.3 dB with the
       RC 3 % off. 28 uV of noise with -80 dBc distortion gives 67.4 to
       68.2 dB.
     - high
     - Fixed tone (87.890625 kHz), 65,536 cycles, seeded noise, four seeds
       with averaged spectra. Noise 16 uV, distortion -86 dBc.
     - Model row at every corner, each seed's figure printed.
     - model/qct_model.sv with its parameters from block runs at each corner
       (tools/model_bench.py). ``signoff sim signoff/quillct.toml model`` at
       the five corners on commit 885b72f, extracted int1: 69.28 (tt), 69.30
       (ss_hot), 69.32 (ss_cold), 69.68 (ff_cold) and 69.39 dB (ff_hot),
       each the SNDR of four seeds' averaged spectra with the .noise
       estimate injected (11.9 to 14.6 uV in band); third harmonic -75.2 to
       -79.1 dBc, mostly the loop's own (the same model with linear OTAs
       read -77.9 dBc at tt on 73f9f72). The stretch of 72 dB at tt is not met. The planted
       fault tests/faults/model_sum_slip.patch (each of Rb's four segments
       drawn at the whole resistor's length, so the direct path falls to
       about a quarter) read 61.76 dB at tt and 62.24 dB at ff_hot in a
       patched copy of commit f8667f8 (``signoff sim ... model --corner
       tt,ff_hot``). In the clean-clone CI run of c7e4da7 the faults
       check ran it at the five corners, 60.91 to 62.24 dB, and in that of
       8944459, with the input pairs in the model, 60.81 (ss_cold) to
       61.99 dB (ff_cold); it was caught both times.
   * - N3
     - Headroom lost when hot
     - At ss_hot and at ff, 125 C, 1.08 V the bias runs at 11.7 and 16.3 uA.
       OTA cascodes, the CMFB pair and the cascode-bias source fall into
       triode, OTA1's gain drops to 49 dB and pm stops at its operating-point
       check.
     - high
     - Fifth locked corner ff_hot. VDS - VDSAT of 50 mV or more everywhere at
       0 and +-0.4 V outputs.
     - Headroom deck at every corner; pm at ff_hot.
     - ff_hot is a locked corner. Runs of 5a9ff9c: headroom 142 mV tt,
       85 mV ss_hot, 125 mV ss_cold, 180 mV ff_cold, 73 mV ff_hot (OTA1's
       loads); pm at ff_hot 90.7 / 61.8 / 95.0 / 66.8 deg.
   * - N4
     - A headroom print in pm would void the pm rows
     - Device parameters fail on an extracted int1, whose devices are
       renumbered, and any ngspice error voids a run.
     - high
     - Headroom in its own deck on the leaf cells. pm free of device and inner
       node references.
     - Headroom deck; pm rows on the extracted int1.
     - benches/pm.sp reads only its own nets: its node sets on int1's inner
       nodes were dropped, and hand runs of the deck with and without them at
       tt, ss_hot and ff_hot reached the same operating point and margins.
       Runs of 5a9ff9c: pm on the extracted int1 at the five corners, worst
       84.2 / 61.8 / 95.0 / 64.4 deg.
   * - N5
     - Both model-against-transistor checks are blind
     - An ideal model agrees with the transistor DC runs to 0.002 FS, k0 at
       0.6 times moves the DC mean by under 0.0002 FS, and a 4,096-cycle third
       harmonic is buried in quantisation noise.
     - high
     - The agreement bench also compares l[1..6] (1 % rms) and replays one
       recorded bitstream open-loop into the transistor integrators and the
       model (states within 2 % of swing).
     - Agreement bench at every corner.
     - tools/agree_bench.py, the agree bench of signoff/quillct.toml, run at
       the five corners by ``make agree`` on commit 885b72f and in the
       clean-clone CI run of 8944459 with the same figures, extracted int1.
       DC means agree to
       0.00048 to 0.0018 FS (row model_agree, 0.005 FS). The loop responses
       differ by 1.15 to 2.68 % rms (project's row, 1 %), with the model's
       l[1] 5 to 14 % high, and the replay's x2 by 48.1 to 57.8 % of its
       swing (project's row, 2 %), x1 by 6.2 to 9.5 %. Both project rows stay open in signoff/pending
       with their attempts in doc/failures.md: the comparisons see what the
       DC mean did not.
   * - N6
     - The decimator's reference was wrong and a dead design passed
     - Sinc-cubed weights are a boxcar convolved three times, not a triangle.
       valid stuck at 0 gave no failures and no unknown outputs.
     - high
     - Boxcar-cubed reference; missing and extra words counted; words checked
       printed; codes 5 to 7 defined.
     - Decimator bench at every ratio code; a logic fault aimed at valid's
       timing or the comb.
     - tb/qct_sinc3_tb.sv keeps the boxcar-cubed reference over the last
       3M - 2 bits, counts wrong, missing, extra and unheld words, and
       checks its reference against the full-scale word M(M+1)(M+2)/6 and
       then +-M^3. ``signoff sim signoff/quillct.toml decim`` on this
       release: 596 words over the eight codes, 0 failures, 0 unknown
       outputs over nine resets. The planted fault (the second comb's
       subtraction reversed) gave 595 failures in a patched copy.
   * - N7
     - The offset row cannot see layout matching
     - The kit's mismatch draws carry no position and extraction is C only, so
       an AABB pair or a one-sided trim unit extracts like a matched one and
       passes DRC, LVS and offset.
     - high
     - A project test on the GDS checks each matched group's centroids and
       dummies.
     - The layout fault, a matching slip, caught by that test.
     - tests/test_layout.py passes on the GDS that layout/qct_int1.py writes;
       the planted slip (tests/faults/int1_matching_slip.patch, the bank
       mirrored about one axis) fails it (``signoff run signoff/int1.toml
       --only faults``).
   * - N8
     - CI would pass 120 minutes
     - Faults and int1.toml run serially around the 74-minute sine: about 92
       to 100 minutes before the extracted int1 slows the sine.
     - medium
     - Sine listed first, both configurations at once, the extracted sine
       timed once at tt before the layout lands.
     - CI wall time recorded with its parts.
     - Both configurations run at once (``make signoff``). signoff starts
       benches in the order of the locked rows, so listing the sine first did
       nothing: in the CI run of 75ac6f7 it began behind the ten dc runs.
       The modulator ran on sixteen slots, which started the sine with the
       model's and the dc runs; the model, agreement, impulse and flow
       benches run at nice 10, so that the sine keeps most of a core.
       Clean-clone CI run of 02dc8d0: 5,473 s, the sine
       87 minutes from the start, the faults 214 s after it. Clean-clone
       run of c7e4da7: passed in 6,391 s, the sine 96 minutes from the
       start, the faults 630 s after it, over the 100-minute aim
       (doc/failures.md, CI). The sine deck now takes trtol 30 (52 minutes
       in a hand run against 79 at trtol 7), the modulator runs on
       twenty-four slots and the agreement bench runs in CI: the
       clean-clone run of 8944459 passed in 4,937 s, the sine 68 minutes
       from the start, the faults 839 s after it. The clean-clone run of
       f7d1614 passed in 4,188 s, the faults 878 s of it. The 30-minute aim
       is not met.
   * - N9
     - The measurement tests miss a window slip
     - Removing the Hann window left every test passing while the sine's ideal
       figure moved from 71.29 to 69.02 dB.
     - medium
     - A known answer that depends on the window (a tone between bins), and
       tests of the impulse bench's pattern, PWL, sample times and trim-table
       comparison.
     - tests/test_sndr.py, tests/test_posts.py, tests/test_impulse.py,
       tests/test_trim.py.
     - With the window removed from tools/sndr.py in a copy, three tests fail:
       the between-bin case, the ideal loop on the sine bench's record and the
       sine post's known answer.
   * - N10
     - The transistor sine record is a lottery
     - Over 200 start cycles the ideal loop reads 66.1 to 72.0 dB on 4,096
       cycles (median 68.1).
     - medium
     - The row (64 dB at tt) stays. The figure is always printed beside the
       ideal loop's on the same record.
     - sine bench (benches/sine_post.py prints ideal_db).
     - CI run of 20716ec: 68.26 dB against the ideal loop's 71.29 dB.
   * - T1
     - The model passes ss_cold because its l[1] errs the one way that hides a
       loss
     - At ss, -40 C, 1.08 V the transistors' l[1] was 5 % low after the fitted
       gain (CI run of 3365e96): the ideal loop fitted to that corner's
       l[1..6] read 67.70 dB over 64 averaged starts against the ideal
       69.57; the model, its l[1] 14 % high there, read 69.32 dB.
     - high
     - A loop-shape row from each corner's own l[1..6]; the cold corner
       mended. The cause was not the OTAs' speed but the DAC slice at the
       impulse bench's reduced references, whose switches' gate charge read
       as a 1.05 ns later step at ss_cold than at tt (doc/failures.md, Loop
       shape and distortion at the cold corner): dummy switches in qct_dac,
       then OTA1 at 6 pF and OTA2 at 1.0 pF with their common-mode loops
       re-compensated, the C1 unit re-centred and the loop refitted.
     - Impulse bench's shape_loss_db at five corners (project's row,
       0.3 dB); agree_loop.
     - Runs of 763440d: shape losses -0.061 tt, -0.120 ss_hot, 0.339 ss_cold,
       -0.178 ff_cold and -0.269 dB ff_hot, from 1.86 dB at ss_cold before,
       the same in the clean-clone CI runs of 763440d and f7d1614; impulse
       row 0.08 to 1.60 %. The row stays open at ss_cold
       (signoff/pending, shape_loss) after three recorded attempts, best
       0.299 dB. The model's l[1..6] against the transistors' is the
       project's row agree_loop, still open.
   * - T2
     - One same-record ideal figure proves nothing, and trtol 30 replaced an
       unexplained record
     - The ideal loop on the sine's record over 1,000 perturbed starts reads
       65.4 to 73.9 dB and a third harmonic of -82.4 to -67.0 dBc; the
       trtol-7 record's -67.8 dBc was a one-in-a-thousand draw for
       quantisation alone.
     - medium
     - The sine prints the ideal loop's median and 5 to 95 % range; the first
       integrator's per-cycle error compared in band with the model's, at
       trtol 7 and 30.
     - Sine bench; agreement bench's in-band comparison.
     - benches/sine_post.py prints ideal_sndr_{median,p05,p95}_db and
       ideal_h3_{median,p05,p95}_dbc over 200 starts beside sndr_db and
       h3_dbc (tests/test_posts.py). The in-band comparison of the
       integrator's error is not built yet: it belongs to the model's
       fidelity.
   * - T3
     - The open-loop replay as defined cannot pass
     - Raw states of an open double integrator integrate any DC difference:
       x2 drifts 5 mV a cycle from a small difference in x1's mean, 48 to
       58 % of its swing at every corner, so a faithful model fails too.
     - medium
     - Compare each integrator's per-cycle increment, given the same signals
       at its own inputs, over one period of the -6 dBFS tone.
     - Agreement bench (agree_replay).
     - Not built yet: the agreement bench still compares raw states, and the
       row stays open in signoff/pending (agree_replay) with its three
       recorded attempts. The increment comparison belongs to the model's
       fidelity, a part not built yet.
   * - T4
     - The stretch row is out of reach for the textbook loop
     - NTF (1 - z^-1)^2 with one bit reads 69.4 to 69.8 dB at -6 dBFS over
       65,536 cycles whatever the circuits do; the 68 dB row keeps 1.4 dB for
       every circuit loss.
     - medium
     - Resonator mode: NTF zeros at +-180.4 kHz by Rg from x2 into int1's
       virtual ground, default for every locked row, the textbook loop kept.
     - Model bench in both modes at five corners (model.sndr_db in the
       resonator mode, the locked rows; sndr_textbook_db beside it, project
       row sndr_model_textbook); dc bench in the textbook loop at tt (project
       row dc_mean_textbook).
     - Built: Rg (1.117 MOhm a side, 32 rppd segments) and its mode switch in
       qct_int1, redrawn; the mode pin on qct_top, high by default. A
       ``signoff sim`` of the model bench at tt on 09aedb9 (extracted int1)
       read 73.56 dB in the resonator mode and 69.93 dB in the textbook loop,
       so the stretch row sndr_model_typ (72 dB) is met there. The five
       corners' figures are in the datasheet's performance table.
   * - T5
     - The resonator's sign was ambiguous and no row sees it
     - The sign-free equation wired like R21 (x2p to gn) gives positive
       feedback: 65.2 dB ideal; l[1..6] and the DC mean cannot tell the
       signs apart.
     - high
     - The equation in the circuit's signs (x2p to gp); f0 and its sign
       measured on transistors at every corner.
     - f0 bench (benches/f0.sp, the whole modulator with its clock held and
       its references at vcm, .ac from u to x2): project row f0, 180.4 kHz
       +-13 %; the planted fault tests/faults/rg_wrong_sign.patch (x2n into
       int1's x2p input).
     - ``signoff sim`` of the f0 bench on a96b7d0 (extracted int1): 183.89
       kHz tt, 177.24 ss_hot, 183.03 ss_cold, 186.44 ff_cold, 179.25 ff_hot;
       178.19 to 185.63 kHz at the seven crossings (doc/crossings.md). The
       bench first read the peak of |x2/u|, and with the wrong sign its
       operating point latched at the rails, so the fault gave no figure and
       was not counted as caught (CI run of fa2435f). It now holds x2 at 0
       by a bench-only servo and reads f0 with its sign from 1/(x2/u): 184.29
       kHz at tt, -184.38 kHz with the fault's patch and 5.65 kHz with the
       mode pin low (hand runs, schematic); 183.94 to 186.50 kHz at the five
       corners (``signoff sim``, extracted int1). The first
       f0 deck, which joined both references into one node, hid a coupling
       that qct_top's own wiring showed at 160.3 kHz (doc/failures.md,
       Resonator mode).
   * - T6
     - An rms comparison of increments cannot see distortion
     - -86 dBc is 0.003 % of int1's increments, 600 times below the 2 % row,
       so a model with linear OTAs passes.
     - medium
     - Per-cycle error less its fitted linear response, third-harmonic
       phasors over whole tone periods, model against transistors within
       -92 dBc.
     - Agreement bench.
     - Not built yet: part of the model's fidelity. The model carries each
       corner's OTA DC transfer and input-pair range (row distortion), but
       nothing holds its third harmonic to the transistors' yet
       (signoff/pending, distortion_corners).
   * - T7
     - The 0.3 dB shape row sits in the figure's chaos and judged the wrong
       loop
     - A 0.1 % change of k0, k1, k2 moves a four-start figure by 0.10 dB
       (textbook) and 0.21 dB (resonator) standard deviation; a fit without
       g never sees the resonator.
     - medium
     - 64 averaged starts, the same for the fitted and the ideal loop; the
       measured g in the fitted loop.
     - Impulse bench; tests/test_sndr.py and tests/test_impulse.py.
     - 64 starts, the same for both loops (tools/sndr.py, shape_loss;
       doc/loop.md, Loop shape): identical coefficients lose exactly 0 dB,
       (0.75, 2.046, 0.999) loses 1.56 dB, k0 14 % high -0.21 dB. The
       impulse bench now fits k0, k1 and k2 with the corner's own resonance
       from the f0 bench (g k2 = (2 pi f0 T)^2) and compares with the ideal
       resonator loop: -0.23 dB at tt (``signoff sim`` on 09aedb9, extracted
       int1, f0 183.89 kHz). Over 64 starts the ideal loop stays within 0.5
       dB of its best for g from 0.75 to 1.3 of nominal and loses 0.94 and
       0.82 dB at 0.6 and 1.5 (model, doc/loop.md).
   * - T8
     - A mode switch at the x2 end of a T-network is multiplied
     - In a 100k/11k/100k T-network Ron counts 10 times; a 2u/0.5u gate at
       ss, -40 C, 1.08 V runs 2.2 to 13.5 kOhm over x2's range and folds x2's
       shaped noise into the band.
     - medium
     - Switch at the virtual-ground end, or one long rppd.
     - Noise and model benches at ss_cold in the resonator mode; the mode
       switch's Ron in benches/switches.sp (``make switches``).
     - Rg is one long rppd and the switch sits at the virtual-ground end.
       At ss, -40 C, 1.08 V the 4u/0.5u gate reads 4.28 kOhm at 0.6 V (0.38 %
       of Rg) and would run from 0.97 to 6.41 kOhm over x2's 0.4 to 0.8 V
       (schematic). Rg adds 0.54 uV of the 11.90 uV in-band noise at tt
       (hand run of the noise deck, schematic int1); the noise bench includes
       Rg at every corner.
   * - T9
     - "l[1] never below nominal" fails ideal corners and centring k0 uses
       the impulse margin
     - tt (-0.1 %) and ss_hot (-0.2 %) broke a zero-tolerance rule; lifting
       ss_cold's -5.1 % by raising k0 would take ff_hot to 3.97 %.
     - medium
     - l[1] within 1 % of nominal; the cold corner mended rather than k0
       raised.
     - Impulse bench at five corners.
     - Runs of 763440d, l[1] after the fitted gain: -0.06 % tt, +0.92 %
       ss_hot, -1.31 % ss_cold, +0.71 % ff_cold, +2.83 % ff_hot; the 1 %
       is missed at ss_cold by 0.31 % and at ff_hot on the high side, where
       the shape gains (-0.269 dB). k0 was not raised.
   * - T10
     - An even-order error at 125 C that the model cannot make
     - The transistor sine at ss_hot (extracted int1, CI deck, 3365e96) reads
       a second harmonic of -74.4 dBc, outside 300 perturbed starts of the
       ideal loop on that record (median -81.3 dBc); the DAC's differential
       output switches 20.7 ps later for a falling bit than for a rising one
       there.
     - medium
     - Balance the directions to 4 ps or less at every corner, DACs kept NRZ;
       the model's DAC takes a delay for each direction.
     - The dacdelay bench (project row dac_skew, 4 ps) and its planted fault
       tests/faults/ff_one_sided_slave.patch; the transistor sine at ss_hot
       against the ideal loop's range; the model bench's second harmonic.
     - On 1d76699 the bench read 13.5 ps at tt and 14.6 ps at ss_hot (hand
       runs, extracted int1): q lagged qb by 42 ps. With the slave written
       on both halves it reads 1.40 tt, 1.29 ss_hot, 2.18 ss_cold, 1.09
       ff_cold and 1.11 ps ff_hot (CI run of 87684a7); the planted one-sided
       slave reads 11.8 ps at tt (hand run, schematic int1). The model's
       slices take these delays and its second harmonic reads -92.4 to -94.5
       dBc (same CI run); the transistor sine reads -77.8 dBc at tt, inside
       the ideal loop's -86.2 to -77.5 dBc on that record. At ss_hot the
       transistor sine (a hand run of the CI deck with abstol 1 nA and chgtol
       1e-14 C, after time-step stops with the defaults; doc/failures.md,
       Second harmonic at 125 C) reads -79.2 dBc and 71.86 dB, inside the
       ideal loop's -86.2 to -77.5 dBc (median -81.7) and 66.55 to 72.33 dB,
       against -74.4 dBc and 68.92 dB before.

Also handled
------------

The pm bench covers both ends of the trim bank (codes 0 and 7) and prints each
code's margins under the row's name, so every one is judged. The dc deck starts
from x1 = x2 = 0 with the capacitors discharged, a state the loop passes
through. The output buffer's supply current is part of the power figure, as
every block shares one supply.

The references' source resistance (50 ohm at the board) coupled x2 into the
first integrator: through Ra + Rb each direct-path DAC output drew a current
that follows x2 from the reference its bit picks, and int1's DAC slice, whose
bit is always the other, handed the references' difference to the first
integrator. It acted as a resonator term of the wrong sign, 0.24 of Rg's, in
both modes; the f0 bench through qct_top read 160.3 kHz where a deck with one
reference node read 184.3 kHz. Cross arms in qct_sum (x2n to v0p, x2p to
v0n, each Ra + Rb) leave each DAC output only x2's common mode, and f0 reads
184.2 kHz through qct_top (hand runs at tt, schematic; doc/failures.md,
Resonator mode).
