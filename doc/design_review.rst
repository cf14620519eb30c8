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
     - held (95% and 100% pulses), linearity.
   * - R4
     - A grounded biquad capacitor switched at its low-impedance side never trims, so Q moves and the trimmed
       peaking time stays 5 to 6% off. The corners fell on codes 0 and 7.
     - Degrades peaking_time
     - Grounded capacitors are switched at their signal node, and the code range is 0.78 to 1.28 of the typical
       value.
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

Cases that still fail
---------------------

The last whole sign-off run (schematic) shows three of these cases still open at a corner. Each stands on the
pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Bench case
     - What the run shows
   * - R4
     - peaking (trim_code_range)
     - The search picks code 0 at slow_cold. The range of 0.78 to 1.28 is about half a code short at the slow
       end for the RC spread of 0.81 to 1.21 plus the amplifiers' delay. The peaking time is still met.
   * - S1
     - pileup (reads_close_small)
     - At slow_cold two 500 e pulses 120 ns apart give one discriminator pulse, so the sequencer sees one
       trigger and reads their sum. The counter is not at fault, and the fast path must release sooner.
   * - S3
     - trigger (trigger_floor)
     - One seed at typ (250 e) and one at slow_cold (200 e) lie under the 270 e floor, while every seed fires
       and releases (missed_triggers is 0).
