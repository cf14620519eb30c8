Design review of the channel plan
=================================

The plan was reviewed before design work by readers who had only the specification and the plan, and a second
reading of the plan followed later. Each case below is a concrete failure that they worked through by hand. The
table gives the fix that is built and the bench case that shows it closed. A case whose bench still fails stays
in the table as a miss and on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Bench case
   * - R1
     - A 500 e pulse (the 5% point of the linearity row) stays under a 24 mV trigger threshold, so it is never
       read and the linearity figure cannot be formed.
     - Blocks linearity
     - The fast gain is raised and the threshold is set between 270 and 500 e at every corner and seed (see S3).
     - trigger (threshold_e at every corner and seed), linearity (the 500 e pulse is read).
   * - R2
     - A CR-RC fast shaper with 60 ns tau at slow_cold leaves a tail above the discriminator's release 300 ns
       after a 5000 e pulse, so two pulses give one trigger and their sum is read.
     - Blocks pileup_close
     - CR-RC² fast shaper with 25 ns tau, whose tail is under 1% of its peak 300 ns later.
     - pileup (reads_close and reads_close_full_scale).
   * - R3
     - An hv NMOS follower in the read loop needs 1.3 V of gate-source voltage at 1.6 V, above the amplifier's
       ceiling at slow_cold, so full scale clips about 70 mV low.
     - Blocks held_error, linearity
     - The output buffer is a unity-gain follower amplifier with a class A output inside the read loop. No source
       follower sits in the signal path.
     - held (100% pulse), linearity (95% pulse).
   * - R4
     - A grounded biquad capacitor switched at its low-impedance side never trims, so Q moves and the trimmed
       peaking time stays 5 to 6% off. The corners fell on codes 0 and 7.
     - Degrades peaking_time
     - Grounded capacitors are switched at their signal node, and the code range is 0.711 to 1.341 of the
       typical value in steps of 0.09, which puts the corners at codes 1 and 6.
     - peaking (trim_code, peaking_time_code0_us, peaking_time_code7_us).
   * - R5
     - Write went straight to Read. The level shifters' slow rising edges let RD close before WR opens, which
       joins the hold node to OUT and moves it by about 35 mV per nanosecond of overlap.
     - Blocks held_error
     - A Gap cycle with every switch open lies between Write and Read and between Read and Dead.
     - held (phases through kit buffers and level_up).
   * - R6
     - After a long READ_REQ the channel re-armed with the hold node still at the old peak, so a small pulse
       right after re-arm was read as the old peak.
     - Wrong value flagged valid
     - Track drives the hold node both ways through a class B pair, and Dead lasts at least 0.3 us after a read.
     - channel (held_error_after_long_read_mv).
   * - R7
     - The held-error budget added up to exactly 6 mV.
     - Degrades margin
     - Budget re-allocated to 4 mV.
     - held (every corner, 20 seeds).
   * - R8
     - The noise budget misstated the S1 white and 1/f terms.
     - Cosmetic
     - Budget corrected to 5.0 e (5.4 e at 85 C). Off units of the CIN bank load IN, not the virtual ground.
       The built shaper gives 5.0 e at typ, of which RD is 2.6 e, the S1 amplifier 1.9 e, S1's reference
       filter 1.1 e, the bias 1.3 e and S2 to S4 together 3.0 e.
     - noise.
   * - R9
     - The CPU table did not add up and left out the fault reruns.
     - Cosmetic
     - Table corrected, faults aimed at short benches.
     - CI time in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Bench case
   * - S1
     - Two 500 e pulses 150 ns apart. A capture flip-flop cleared by the synchroniser is still set or held clear
       when the second edge arrives, so the summed pulse is read as valid.
     - Wrong value flagged valid
     - Trigger edges are counted in a two-bit Gray counter clocked by the trigger and never cleared by the
       clock domain. Each synchronised change of the count is a trigger.
     - pileup (reads_close_small, pairs of 500 e pulses 120 to 600 ns apart).
   * - S2
     - VALID rose when Read began, while OUT was still moving from the last value. A converter sampling on the
       rising edge of VALID could be wrong by up to 1.1 V.
     - Wrong value flagged valid
     - VALID rises 8 cycles (0.4 us) into Read and falls when Read ends. The held error is judged over the whole
       time that VALID is high.
     - held (held_error_mv over the VALID window).
   * - S3
     - A threshold of 270 e at 45 mV per 1000 e lets a 10 mV offset move it to 40 e, into the noise, or leave
       the discriminator latched, while a trigger row with only an upper limit still passes.
     - Blocks trigger
     - The fast gain is raised so that offsets are small in electrons, and the threshold is centred near 385 e.
       The trigger bench also fails below 270 e and when a pulse gives no release.
     - trigger (threshold_e with the project's lower limit, missed_triggers).
   * - S4
     - The noise bench read the shaper through a class B hold driver that is off at the operating point, so
       almost no shaper noise reached the measured node. Write-loop stability had the same fault.
     - Hides a noise failure
     - Shaper noise is measured at SHOUT, and the stretcher's noise with the driver conducting and in read is
       added in quadrature. Write-loop stability is run at several charging currents up to the full-scale value.
     - noise, stability.
   * - S5
     - A level-down cell that inverts makes the sequencer capture the end of the fast pulse, so a small pulse
       followed by a large one 0.6 us later is read with the large one's charge added.
     - Wrong value flagged valid
     - level_down is an hv inverter followed by a kit inverter, so TRIG is active high from discriminator onset.
     - channel (write_delay_us, write must start within 0.17 us of the step).

Review of the landed channel
----------------------------

The landed channel was read as a design review, benches, scripts and waveforms together, against its first whole
sign-off run. Each case was mended before the corners were closed, because each changed what a met row meant.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A failed ``meas`` kept its last value, and the stability bench never cleared its figures between loops,
       so a stage with no 0 dB crossing printed another stage's margin.
     - Hides a failure
     - The stability bench writes each loop gain to a file, and scripts/loop_gain.py finds every falling unity
       crossing. A loop without one prints ``fail``.
     - stability at every corner; tests/test_loop_gain.py (no crossing, garbled sweep, worst of two crossings
       in both orders).
   * - V2
     - The pile-up rows counted reads only, so a pair that gave no trigger at all met every pile-up row.
     - Hides a failure
     - Each close pair must show one PILEUP pulse or two TRIG_OUT edges, or its figure prints ``failed``.
     - pileup at every corner; tests/test_channel_read.py (a pair that never triggers, a pair seen once).
   * - V3
     - The held bench's input peaked at 0.50 us at every corner, while the untrimmed shaper peaks at 0.41 us at
       fast_hot and 0.61 us at slow_cold, so the write loop's lag was understated at fast_hot.
     - Degrades margin
     - The held bench drives the stretcher from the slow shaper itself at code 3, with the bias block and the
       bench preamplifier.
     - held at every corner and 20 seeds.
   * - V4
     - The long read of after_long_read lasted 2.25 us, not 3 us, and re-arm came 0.19 us before the small pulse.
     - Row does not measure what it says
     - READ_REQ holds the read for 3.2 us, and the 500 e pulse comes 20 ns after re-arm. The project row
       long_read fails if the read is shorter than 3 us.
     - channel (long_read_us, step_after_long_read_us, held_error_after_long_read_mv).
   * - V5
     - The hold switch's PMOS is off for holds below about 1.1 V, so the NMOS injection (about 1.4 mV at 10% of
       range) was not cancelled over most of the range, while the comment said it was.
     - Degrades margin
     - Each half of the hold switch has a half-size dummy on the hold node, switched after WR has fallen, so each
       half's injection is taken back over the whole 0.4 to 1.6 V range.
     - held (10% and 100% pulses).
   * - V6
     - The trigger bench left out the slow shaper's input capacitor bank on IN, so FOUT was 2 to 3% larger than
       in the channel.
     - Cosmetic
     - The trigger bench loads IN with the slow shaper's input bank at code 3 and the 40 fF wire.
     - trigger at every corner and 10 seeds.
   * - V7
     - Found while mending V4. The small pulse after re-arm fell at a clock phase that no other pulse covered,
       and its write started 0.173 us after the step, beyond the 0.17 us of write_delay. The synchroniser's
       stages sampled on the falling and then the rising edge, so a trigger that just missed a falling edge
       waited 2.5 periods.
     - Degrades margin
     - The stages sample on the rising and then the falling edge, each with half a period to resolve, and the
       state register takes the trigger at the next rising edge.
     - channel (write_delay_us, 0.124 us at typ).
   * - B1
     - The shaper has no DC gain, because the input capacitor blocks the preamplifier's level, so its output
       averages to the baseline. At a rate r every pulse sits on a baseline lowered by r times the pulse area,
       and every held peak is low by that much at rate, far beyond 6 mV.
     - Wrong value flagged valid at rate
     - Open. A baseline holder (a slow, slew-limited loop from SHOUT to a stage's reference) is planned for
       after the specification stands. The model shows the shift meanwhile. Its pulse area is 0.28 V us at
       5000 e, against the hand estimate of 0.39 V us.
     - model (baseline_shift_mv at 200 kcps: -58.5 mV at typ, -70.0 at slow_cold, -47.9 at fast_hot).
   * - B2
     - A pulse above full scale (15000 e) is clipped in the shaper and read with VALID high, at a value inside
       the range.
     - Wrong value flagged valid
     - Open. An over-range flag or discard, as a high-threshold trigger, is planned with B1.
     - None yet. The channel bench has no over-range pulse, and the model clips nothing.

Review of the trigger path's coupling
-------------------------------------

The trigger threshold spread over seeds by 200 to 550 e, mostly from the offsets of the fast stages, so the
discriminator's input was AC-coupled. That change of the plan went to a reviewer who had no part in it, with the
specification, before it was built. The reviewer worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With a plain 20 us coupling each pulse leaves about 0.34 mV of undershoot per 1000 e. After the 40000 e
       that come before it in the pileup bench, the first 500 e pair sits 9 to 10 mV low and goes unseen at typ
       and fast_hot.
     - Blocks pileup_close_small
     - A gated restorer: the 2 MOhm return is cut while the discriminator's output is high, and an RC timer of
       about 2 us closes it again if the output stays high.
     - pileup at every corner (every pair seen); a scratch run of a 500 e pulse 3 us after four 10000 e pulses,
       which fires at typ and fast_hot.
   * - T2
     - At 200 kcps of 10000 e pulses the plain coupling moves the trigger baseline by 4.9 mV rms, so small pulses
       after a burst are missed and not flagged.
     - Degrades margin
     - The gated restorer of T1.
     - Not run. The channel model's trigger is a threshold on the photons' charge and leaves out the
       discriminator's coupled baseline, so no long record covers this case yet.
   * - T3
     - Larger loads alone leave the discriminator's offset at 1.5 mV, which takes a slow_cold seed under 270 e.
     - Degrades margin
     - Input pair of 40/1 um, loads of 3/6 um, both stages at twice the current (1.2 mV sigma in a scratch run of
       11 seeds).
     - trigger at every corner and 10 seeds.
   * - T4
     - The stability bench held a hand copy of the fast shaper, which would not have seen the change.
     - Degrades margin
     - The stability bench now generates every broken loop from the block files at run time.
     - stability at every corner.
   * - T5
     - The coupling loss is 2.5%, not 1%, once the rppd's own capacitance to the substrate is counted.
     - Cosmetic
     - Counted in the gain of the second fast stage.
     - trigger (measured thresholds).
   * - T6
     - One 10 pF cap_cmim breaks the kit's largest-MIM rule.
     - Cosmetic
     - Two 5 pF units.
     - The discriminator is not drawn in this release.
   * - T7
     - The pulse area and the rate shift were about 10% low in the proposal.
     - Cosmetic
     - Numbers corrected.
     - None needed.
   * - T8
     - A coupling at FOUT would shift the fast bench's staircase after its 10000 e pulse.
     - Cosmetic
     - FOUT stays DC-coupled, and the coupling sits inside the discriminator.
     - fast.
   * - T9
     - The coupling does nothing for the slow release of two 500 e pulses 120 ns apart at slow_cold.
     - Row stays missed
     - Fast shaper time constants of 15 ns and twice the discriminator current.
     - pileup at slow_cold (reads_close_small is 0).
   * - T10
     - The coupled input needs about 120 us at slow_cold to settle after power-up, not 20 us.
     - Cosmetic
     - Stated in the datasheet.
     - None. The benches start from the operating point.

Review of the stretcher's write balance
---------------------------------------

The held error at fast_hot was systematic, because the write loop stopped at zero pull-up current while read
balanced at 0.6 uA, and the pull-up node's step between the two grew with the bias current. The write now stops
at the same standing current that read uses. That change of the plan went to a reviewer who had no part in it,
with the specification, before it was built. The reviewer worked by hand and found no fault that blocks a row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - A write-loop stability check at the standing current has no loop to measure, because the one-way diode
       then carries only leakage. The margin falls as the excess current falls, and a 5% pulse forms its held
       value there.
     - Degrades margin
     - No stability point at the standing current itself. The threshold of 0.17 uA first given here did not
       hold, so the stability bench now breaks the write loop from 0.1 uA up (W1), and the held bench's 5%
       pulse checks where the write stops.
     - stability (write loop at 0.1 uA), held (5% pulse) at every corner and 20 seeds.
   * - X2
     - The full-scale slewing current is 21 to 22 uA at fast_hot, above the 18 uA point of the stability bench.
     - Cosmetic
     - The write loop is also broken at 22 uA.
     - stability (write_22u) at every corner.
   * - X3
     - The one-way diode's source junction conducts at 0.79 to 0.93 V over temperature, not 0.7 V, and its
       parasitic PNP returns emitter current to the charge node in simulation.
     - Cosmetic
     - A substrate ring surrounds the diode's well in the layout.
     - held at slow_cold (100% pulse).
   * - X4
     - The added supply current is 2.55 uA at typ, not 1.8 uA.
     - Cosmetic
     - Figure corrected.
     - power.
   * - X5
     - The held bench dropped its 95% pulse while the table of the first review still named it.
     - Cosmetic
     - R3 now points at the 95% pulse of the linearity bench and the 100% pulse of the held bench.
     - linearity, held.
   * - X6
     - The budget's read-settling row refers to a sample point that is no longer judged. The held error is
       taken over the whole VALID window, which opens 0.4 us into the read.
     - Cosmetic
     - The row is restated at VALID's rise, 0.8 mV at slow_cold.
     - held (worst error over VALID).

Review of release 1
-------------------

Release 1 was read as a design review against a whole clean-clone CI run, with loop-gain decks that reproduce the
stability bench's own figure at its own point. The cases below were mended in the next release. Figures named
"extracted" come from the capacitance-only extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The write loop had 26.6 degrees at 0.1 uA and 37.0 at 0.3 uA at fast_hot, and the track loop 29 to 43
       degrees over the corners. The stability bench ran the write loop at 1 to 22 uA at 1.0 V only and never ran
       the track loop.
     - Blocks stability
     - The bench now breaks the write loop at 0.1, 0.3, 1, 10 and 22 uA and the track loop both ways at 0.1, 0.3,
       1 and 10 uA, each at 0.4, 1.0 and 1.6 V. The loop nodes lift, pull-up and pull-down were redrawn with short
       local wiring (12, 25 and 9 fF against 52, 66 and 30 fF), and the pull-down ratio is three. At fast_hot
       (extracted) the write loop at 0.1 uA reads 41.1 degrees and the track loop 42.3 degrees. A pull-down ratio
       of two gives the track loop 46.1 degrees, but the hold then does not come down in the track that follows
       re-arm at slow_cold. A hold of 3 or 4 pF gave 46.2 or 49.3 degrees, but held errors of 6.36 or 8.24 mV at
       slow_cold over 20 seeds. The row stays on the pending list, with the attempts in the failure notes.
     - stability, every corner (59 loops each).
   * - W2
     - droop.py passed a flat OUT, and held_error.py passed a stuck shaper.
     - Hides a failure
     - Each script checks its event against the bench's nominal input, given on the bench's post line. The held
       value must lie within 10 mV of baseline plus nominal amplitude (droop), and each pulse must rise within
       20% of its nominal height above its own baseline (held).
     - tests of droop.py and held_error.py with flat and stuck traces.
   * - W3
     - A 1 TOhm shunt on every node was blamed on a node that the operating point shows driven.
     - Hides a failure
     - The shunt is gone. Two nodes floated. The read stage's down node floats in track, write and gap and stopped
       the held bench's operating point, and the pull-up source node floats in read and stopped the noise bench's
       and the read loop's. XM51 ties down to DRIVE until the gap, and XM49 clamps the source node while XM14 is
       off.
     - held, noise and stability, with a stability deck that fails on a fallback to a transient start.
   * - W4
     - Outside read, up sat about 1 V above OUT, so OUT kicked 4 to 6 mV when read began.
     - Degrades margin
     - XM50 completes a transmission gate with XM48, so up follows OUT outside read.
     - held (up_offset_mv, about 1 mV at every corner).
   * - W5
     - The layout had no ring around XM41's well and no common-centroid VBN row, which the documents claimed.
     - Documents mislead
     - XM41 sits in an n-tap ring on its well's net inside a p-tap guard ring on VSS. The VBN units are equal
       half-width fingers with XM21 and XM26 mirrored about XM40.
     - DRC and LVS of the stretcher configuration.
   * - W6
     - A fault patch kept a device comment that stated the unpatched value.
     - Cosmetic
     - The patched line states the half-length bar's resistance and gain.
     - reading of the patch.
   * - W7
     - CI took 37.7 minutes and 232 CPU minutes on a clean clone, against an aim of 30.
     - Blocks further benches
     - The held, trigger, linearity, pile-up and channel benches simulate less idle time, with every seed, corner,
       pulse and step kept. The held bench takes a largest step of 3 ns, the model decks 4 ns, the droop bench
       10 ns and the fast bench 2 ns, each shown on the same corners and seeds against the finer step, and the
       noise and peaking decks start the shaper's step at 0.3 us. Two whole runs took 23.0 and 20.6 minutes wall
       and 155 and 142 CPU minutes, and the README gives them.
     - whole CI run.

Sequencer flow
--------------

These cases were found while constraining the sequencer for the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Bench case
   * - F1
     - The sequencer has no reset synchroniser. If RST_N comes straight from a pin, its release can fall inside
       the recovery window of the 34 flip-flops and leave them in different states.
     - Degrades start-up
     - RST_N must be released synchronously to CLK by the chip's reset synchroniser, as the port table states.
       The SDC gives it the budget of such a source.
     - flow (recovery slack of 18.7 ns or more under that budget).
   * - F2
     - The release of RST_N at the trigger-clocked Gray counter has no clock to be timed against.
     - Cosmetic
     - It is bounded to 10 ns, and RST_N must be released while TRIG is low, as the port table states.
     - flow (bounded path met).
   * - F3
     - TRIG is constrained as a 40 ns clock, faster than the fast shaper lets the discriminator fire again.
     - Cosmetic
     - None needed. The counter's own path has 38.6 ns of setup slack.
     - flow.

Sequencer bench
---------------

These cases were found while writing the self-checking bench of the sequencer around the channel model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Bench case
   * - L1
     - A photon that arrives within the trigger delay plus one cycle before the hold switch opens is seen only
       after the write, so it is not discarded and adds to the held value. On the model at typ, 165 reads had
       one, and the worst moved the held value by 0.0051% of full scale.
     - Degrades margin
     - None needed. Near threshold a second photon about 14 times the first would be needed to move the peak.
     - sequencer (late_pileup_reads and late_pileup_worst_pct_fs, those reads held to 0.5% of full scale).
   * - L2
     - A reset during read or write goes straight to track with no gap cycle.
     - None
     - None needed. RD falls ahead of TRK in the level shifters, so the phases never overlap, and the held
       value is dropped anyway.
     - sequencer (reset cases in write, gap, read and dead time).

Crossings
---------

Each block's shortest bench ran once at five crossings of the specification's ranges, outside CI: ss at 3.0 V and
-40 C with typical passives, ff at 3.0 V and 85 C, tt at 3.0 V and 85 C, ss devices with the fast passives, and ff
devices with the slow passives. A first run, made before the read loop's margin repair, showed the read loop at
42.7 to 45.0 degrees at three crossings. After the repair every judged row was met at every crossing (worst loop
48.3 degrees, ff at 3.0 V and 85 C), so no crossing became a row of its own. The stability bench then gained the
stretcher's write loop down to 0.1 uA and its track loop (W1). The rerun on that core misses the stability row at
three crossings, 38.3 degrees at ff, 3.0 V and 85 C, 40.9 at tt, 3.0 V and 85 C, and 44.4 with ss devices and
fast passives. The worst loop at each of them is the track loop at the 1.6 V level, and the write loop at 0.1 uA
reads 42.3 degrees at ff, 3.0 V and 85 C. Every other judged row is met at every crossing. The hot crossings at
low supply are worse than fast_hot, so a repair of W1 must be checked there too. A later rerun, with the read
loops in one deck per level and the faster benches' time steps, gave the same margins.
The table and the printed figures are in doc/crossings.rst, and ``make crossings`` writes it again.
