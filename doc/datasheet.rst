Squill channel datasheet
========================

Squill converts the output step of a charge preamplifier into a held voltage of 120 uV per electron above a
0.40 V baseline, so that 10000 electrons (64.1 mV at the preamplifier with 25 fF of feedback) give the 1.2 V
full scale at OUT. The slow path is a CR differentiator, a real pole and two multiple-feedback biquads, which
together form a semi-Gaussian shaper of 0.5 us peaking time. Its output, SHOUT, feeds a three-phase peak
stretcher whose read loop closes through the output buffer, so the amplifier's offset appears at both ends of the
hold and cancels. A CR-RC² fast shaper and a continuous-time discriminator give the trigger, and the sequencer
drives the phases.

Operation
---------

In Track the stretcher's class B driver makes the hold node follow SHOUT both ways. A trigger starts Write, in
which the hold node can only rise and so keeps the peak. After 13 clock cycles (0.65 us) and one Gap cycle with
every switch open, Read connects OUT back to the amplifier's inverting input, and OUT settles to the held peak.
VALID rises 8 cycles (0.4 us) into Read and stays high until Read ends, after 20 cycles or when READ_REQ falls,
whichever is later. The channel then ignores triggers until 40 cycles after the last trigger and at least 6 cycles
after the read.

A second trigger during Write discards the pulse and pulses PILEUP. Triggers are counted in a two-bit Gray counter
clocked by the trigger itself, so two edges closer than the synchroniser's latency are both seen.

.. list-table:: Sequencer states
   :header-rows: 1

   * - State
     - TRK WR RD
     - Leaves when
   * - Track
     - 1 1 0
     - a trigger is seen, to Write
   * - Write
     - 0 1 0
     - a second trigger, to Dead with PILEUP, or after 13 cycles, to Gap
   * - Gap
     - 0 0 0
     - after one cycle, to Read or Dead
   * - Read
     - 0 0 1
     - 20 cycles have passed and READ_REQ is low, to Gap
   * - Dead
     - 1 1 0
     - 40 cycles after the last trigger and 6 cycles after the read, to Track

The track and write lines leave the sequencer active low (TRK_N, WR_N) and are inverted in their level
shifters, so that the stretcher tracks whenever the logic holds its outputs low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - IN
     - in
     - preamplifier DC level, steps up to 64 mV
     - preamplifier output, AC-coupled inside
   * - OUT
     - out
     - 0.4 to 1.6 V into 5 pF
     - held peak while VALID is high
   * - TRIG
     - out, to the sequencer
     - 0 to VDDD
     - discriminator output, high from onset
   * - TRK_N, WR_N, RD
     - in, from the sequencer
     - 0 to VDDD
     - stretcher phases
   * - TRIM0 to TRIM2
     - in
     - 0 to VDDD, static
     - peaking-time trim code, 3 untrimmed
   * - CLK, RST_N, READ_REQ
     - sequencer inputs
     - 0 to VDDD
     - 20 MHz clock, asynchronous reset, read hold
   * - VALID, TRIG_OUT, PILEUP
     - sequencer outputs
     - 0 to VDDD
     - held value ready, one pulse per trigger, one pulse per discarded pulse

Blocks
------

.. list-table:: Blocks and their supply current at the typical corner (schematic)
   :header-rows: 1

   * - Block
     - Circuit
     - Current
   * - bias
     - beta multiplier of 10 uA with rppd and start-up, rppd divider for VMID (0.364 VDD), VLS (0.2667 VDD) and
       VTH (0.3726 VDD)
     - 54 uA
   * - miller_amp
     - two-stage Miller amplifier of the slow shaper, PMOS input pair in weak inversion
     - 120 uA
   * - trim_cap
     - cap_cmim bank of 0.78 C plus units of 0.0714 C, codes 0 to 7
     - none
   * - shaper_cr, shaper_pole, shaper_mfb, slow_shaper
     - S1 to S4, gains 10, 3.07, 1.81 and 1.5
     - 481 uA in all
   * - fast_amp, fast_shaper
     - CR-RC² of 20 ns time constants in two inverting stages, 88 mV per 1000 e at FOUT
     - 482 uA
   * - discriminator
     - preamplifier of gain 4 and a hysteresis stage of about 3 mV
     - 38 uA
   * - stretcher
     - PMOS-input amplifier, class B hold driver, switches, 2 pF cap_cmim hold capacitor
     - 52 uA
   * - output_buffer
     - unity-gain follower amplifier with a class A output, PMOS input
     - 140 uA
   * - level_up, level_down
     - cross-coupled 1.2 V to 3.3 V shifter, hv inverter on VDDD and a kit inverter
     - under 1 nA static

Results
-------

The results of the last sign-off run, with the corner at which each row is worst, are in the table of the README.
Every analog figure there comes from the schematic with kit wire loads (cparasitic). No layout is drawn yet, so
no figure comes from an extracted netlist, and no figure comes from a model.

.. figure:: channel_typ.png

   The channel bench at the typical corner, on the schematic, from the whole sign-off run: pulses of 2000, 5000
   and 9000 e, a 5000 e pulse read for 3 us, and a 500 e pulse right after re-arm. The plot is generated by
   scripts/plot_channel.py from the bench's waveform file.
