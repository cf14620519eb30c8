Squill channel datasheet
========================

Squill converts the output step of a charge preamplifier into a held voltage of 120 uV per electron above a
0.40 V baseline, so that 10000 electrons (64.1 mV at the preamplifier with 25 fF of feedback) give the 1.2 V
full scale at OUT. The slow path is a CR differentiator, a real pole and two multiple-feedback biquads, which
together form a semi-Gaussian shaper of 0.5 us peaking time. Its output, SHOUT, feeds a three-phase peak
stretcher whose read loop closes through the output buffer, so the amplifier's offset appears at both ends of the
hold and cancels. A CR-RC² fast shaper and a continuous-time discriminator give the trigger, and the sequencer
drives the phases.

Block diagram
-------------

::

   IN ──┬─ CIN ─ S1 CR ─ S2 pole ─ S3 MFB ─ S4 MFB ── SHOUT ─ stretcher ⇄ buffer ── OUT
        │        └──── TRIM[2:0] scales every time-constant capacitor ─────┘  ▲
        └─ CFIN ─ fast CR-RC² ─ discriminator ─ level down ─┐       TRK WR RD │
                                                            ▼                 │
        CLK RST_N READ_REQ ──────────────────────────▶ sequencer ─ level up ─┘
                                                            └─▶ VALID TRIG_OUT PILEUP

Operating conditions
--------------------

The analog path runs from VDD and the sequencer from VDDD. Every row of the results is judged at the three
corners below, and the crossings of these ranges (for example ss devices at 3.0 V and 85 C) are listed in
doc/crossings.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - VDD
     - VDDD
     - Temperature
   * - typ
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C

The input is a charge preamplifier with 25 fF of feedback and a 1 ms decay, which gives 6.41 uV per electron at
IN, up to 10000 electrons. The trim code is chosen once at 27 C, and code 3 is the untrimmed setting. OUT drives
5 pF.

Operation
---------

In Track the stretcher's class B driver makes the hold node follow SHOUT both ways. A trigger starts Write, in
which the hold node can only rise and so keeps the peak. After 13 clock cycles (0.65 us) and one Gap cycle with
every switch open, Read connects OUT back to the amplifier's inverting input, and OUT settles to the held peak.
VALID rises 8 cycles (0.4 us) into Read and stays high until Read ends, after 20 cycles or when READ_REQ falls,
whichever is later. The channel then ignores triggers until 40 cycles after the last trigger and at least 6 cycles
after the read.

A second trigger during Write discards the pulse and pulses PILEUP. Triggers are counted in a two-bit Gray counter
clocked by the trigger itself, so two edges closer than the synchroniser's latency are both seen. The
synchroniser's two stages sample on the rising and then the falling clock edge, so a write starts 50 to 100 ns
after the trigger.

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
     - Type
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - in
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - in
     - 1.08 to 1.32 V
     - logic supply
   * - IN
     - analog
     - in
     - preamplifier DC level, steps up to 64 mV
     - preamplifier output, AC-coupled inside
   * - OUT
     - analog
     - out
     - 0.4 to 1.6 V into 5 pF
     - held peak while VALID is high
   * - TRIG
     - logic, VDDD
     - out, to the sequencer
     - 0 to VDDD
     - discriminator output, high from onset
   * - TRK_N, WR_N, RD
     - logic, VDDD
     - in, from the sequencer
     - 0 to VDDD
     - stretcher phases
   * - TRIM0 to TRIM2
     - logic, VDDD
     - in
     - static
     - peaking-time trim code, 3 untrimmed
   * - CLK
     - logic, VDDD
     - sequencer input
     - 20 MHz
     - sequencer clock
   * - RST_N
     - logic, VDDD
     - sequencer input
     - 0 to VDDD
     - reset, asserted at any time, released on a CLK edge from the chip's reset synchroniser while TRIG is low
   * - READ_REQ
     - logic, VDDD
     - sequencer input
     - 0 to VDDD
     - holds the read beyond 1 us
   * - VALID, TRIG_OUT, PILEUP
     - logic, VDDD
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
     - two-stage Miller amplifier of the slow shaper, PMOS input pair in weak inversion, with its tail and
       pull-up set per stage in bias units
     - 120 to 240 uA
   * - trim_cap
     - cap_cmim bank of 0.711 C plus binary units of 0.09 C, codes 0 to 7 (0.711 to 1.341 C)
     - none
   * - shaper_cr, shaper_pole, shaper_mfb, slow_shaper
     - S1 to S4, gains 10, 3.07, 1.81 and 1.5. S1 takes its reference through a 2 MOhm and 20 pF low-pass,
       which settles in about 0.2 ms after power-up.
     - 680 uA in all
   * - fast_amp, fast_shaper
     - CR-RC² of 15 ns time constants in two inverting stages, 112 mV per 1000 e at FOUT
     - 482 uA
   * - discriminator
     - input AC-coupled through 2 x 5 pF and returned to VMID through 2 MOhm, a return that is cut while the
       output is high and closed again by a 2 us timer, then a preamplifier and a hysteresis stage of about 3 mV.
       The coupled input needs about 120 us at slow_cold to settle after power-up.
     - 77 uA
   * - stretcher
     - PMOS-input amplifier, class B hold driver whose write stops at the read loop's standing current, a
       one-way diode to the hold, a hold switch with half-size dummies, 2 pF cap_cmim hold capacitor. Every
       node is driven in every phase. Drawn, 174 by 199 um.
     - 52 uA
   * - output_buffer
     - unity-gain follower amplifier with a class A output, PMOS input
     - 140 uA
   * - level_up, level_down
     - cross-coupled 1.2 V to 3.3 V shifter, hv inverter on VDDD and a kit inverter
     - under 1 nA static

Layout
------

The stretcher core is drawn by layout/stretcher.py from the kit's PCells (``make layout`` writes
build/gds/stretcher.gds), and it measures 174 by 199 um. The script takes each device's nets, size and multiplier
from circuit/stretcher.spice, and places the fingers in rows by hand, with the finger count of each matched group
taken from the multipliers. Every row has a gate channel below it and a source-drain channel above it, and Metal4
columns join the channels of nets that span the core.

The nodes of the write and track loops are drawn short, because at 0.1 uA of write current the one-way diode's
conductance is about 1.8 uS and the pole at the lift node is set by that node's capacitance. The VBN row and the
pull-up row share one channel, and so do the second-branch row and the branch-mirror row, so the pull-down and
source nodes are each one track, and lift and the pull-up node each take a track at both edges of the shared
channel joined by one riser. The extraction gives 12 fF of wiring on lift, 25 fF on the pull-up node and 9 fF on
the pull-down node. The five rows of these loops are centred on one vertical line.

The input pair is drawn ABBA with dummies inside an n-tap and a p-tap ring. The one-way diode XM41 sits in its
own well inside an n-tap ring on the charge node and a p-tap guard ring on VSS, which collects the substrate
current of its source junction. The branch mirrors and the pull-up mirror with XM22 at its centre are
common-centroid with dummies. The VBN units are equal half-width fingers turned on their sides, with XM21 and
XM26 mirrored about the centre of XM40. The hold and drive capacitors sit side by side over the pair, symmetric
about its axis. The hold node stays in the top-left corner under its capacitor and runs as the lowest track of
its channel to its own column, away from every phase line. The layout passes the kit's KLayout DRC deck and
matches the schematic in LVS, and every channel bench simulates its capacitance-only extraction.

.. figure:: stretcher_layout.png

   The stretcher core, rendered by ``make layout-png``.

Channel model
-------------

A real-number SystemVerilog model of the channel (model/channel_model.sv) covers records too long for the
transistors. It runs in Icarus as a plain event-driven simulation around the RTL sequencer, unchanged. Each
photon of charge q arriving at time t_i adds the slow shaper's analytic pulse response, so SHOUT is evaluated only
at the moments that the stretcher and the clock need it.

.. list-table:: Model equations
   :header-rows: 1

   * - Part
     - Equation
   * - Slow shaper
     - SHOUT(t) = V_S + (G_S / h_max) Σ q_i h(t - t_i - d), where h is the step response of
       s/(s + a) · (s + z)/(s + 1/τ_d) · (1/τ_2)/(s + 1/τ_2) · Π ω_k² / (s² + s ω_k/Q_k + ω_k²) with a = 1/(1 ms)
   * - Trigger
     - TRIG is high while Σ q_i over photons with t_i + D ≤ t < t_i + D + W reaches the threshold Q_th
   * - Stretcher
     - the hold follows SHOUT in Track, keeps the peak over Write, and droops at rate r in Gap and Read
   * - Output
     - OUT = V_B + (G / G_S) (hold - V_S)

Photons older than 5 us are folded into one state of the preamplifier's tail. The zero z lies at DC, because the
input capacitor blocks the preamplifier's level, so the shaper has no DC gain and its baseline falls with rate.

The model bench (``signoff sim signoff/squill.toml model``) fits every parameter at each corner from block
simulations of that corner: the slow shaper stage by stage from one 5000 e step and an .ac run for the zero, the
stretcher from four pulses and a 3 us read, and the trigger from a staircase of 250 to 600 e and pulses of 1000 to
10000 e. It then simulates the held peak of the transistors on seven other charges from 500 to 9500 e, which no
fit uses, runs the model on the same charges, and prints the largest difference as model.agreement_pct. Finally
it runs a Poisson record of 20000 pulses at 200 kcps with charges spread over the range.

.. list-table:: Model against transistors and at rate (model bench, one run per corner)
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - Agreement with the transistors (% of full scale)
     - 0.133
     - 0.136
     - 0.062
   * - Throughput at 200 kcps (%)
     - 59.51
     - 59.69
     - 59.43
   * - Discarded as pile-up at 200 kcps (%)
     - 6.90
     - 6.69
     - 6.98
   * - Shift of the held values at 200 kcps (mV)
     - -58.5
     - -70.0
     - -47.9
   * - Fitted gain (uV/e) and baseline (V)
     - 119.77, 0.395
     - 119.65, 0.360
     - 119.89, 0.432
   * - Fitted threshold (e), trigger delay (ns)
     - 337.5, 18.6
     - 312.5, 21.5
     - 412.5, 16.5

Note that the held values at rate sit below the low-rate line by the shift in the table, 4.9% of full scale at
typ and 200 kcps. The shaper has no DC gain, so every pulse's undershoot through the preamplifier's 1 ms tail
lowers the baseline by the rate times the pulse area. The channel has no baseline restorer, and the specification
sets no limit on this shift, so it is printed by the model bench and judged by no row. A user who needs absolute
values at rate must subtract the baseline, which OUT shows in Track.

The model's residual against the transistors is largest at the top of the range (1.6 mV at 9500 e at typ),
because the phase changes of the stretcher move SHOUT by 0.2 to 1 mV after each read and the block fits never see
that. The model also has no time walk. The transistors' trigger delay grows from about 19 ns at 5000 e to 50 to
75 ns near the threshold, and the model takes the 5000 e value throughout.

.. figure:: model_throughput.png

   Throughput, pile-up discards and the shift of the held values against the Poisson rate, from
   ``make throughput`` (scripts/model_run.py) with the model's typical fit. The model clips nothing, so the
   shifts at 1 and 2 Mcps lie below the shaper's real output range. The fall of throughput is the dead time,
   which restarts with every trigger.

.. list-table:: Throughput against rate (model, typical fit, 20000 pulses per rate)
   :header-rows: 1

   * - Rate (Mcps)
     - Read (%)
     - Discarded (%)
     - Shift of held values (mV)
   * - 0.2
     - 59.5
     - 6.9
     - -58.6
   * - 0.5
     - 27.7
     - 8.9
     - -146.1
   * - 1
     - 7.6
     - 5.7
     - -290.3
   * - 2
     - 0.6
     - 1.2
     - -537.1

Sequencer verification and flow
-------------------------------

The sequencer is checked in Icarus by a self-checking testbench around the channel model (tb/). A scoreboard
works out, from the photon record, READ_REQ, RST_N and the model's public parameters, in which clock cycle each
trigger is seen and what the state table does with it. It compares TRK_N, WR_N, RD, VALID, TRIG_OUT and PILEUP
with that prediction in the middle of every cycle, checks that a gap cycle separates write and read and that no
two phase lines are high together, holds OUT to the model's line within 0.5% of full scale while VALID is high,
and counts any unknown output after reset as a failure. The run covers 4770 photons: single pulses, pulses at
1.01 and 0.99 of the threshold, pairs at every spacing from 50 ns to 3 us (1 ns steps across the edges of the
write window and of re-arm), READ_REQ holds, resets in every phase, and Poisson records from 10 kcps to 1 Mcps.
Either outcome is accepted only for a trigger edge within 1 ns of a clock edge or of the reset release, and for
two photons whose spacing lies within 2 ns of the trigger's resolving time. The bench prints how many cases fell
there. A separate reset test drives every input unknown, asserts reset with the clock running, stopped and
unknown, and counts the outputs that stay unknown.

The sequencer goes through OpenROAD-flow-scripts (platform ihp-sg13g2) by flow/run.sh (``make flow``). The flow
repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's sg13g2_stdcell Liberty
together, with a 5% derate early and late and a 20 MHz clock. The routed block has 200 cells, 34 of them
flip-flops, in a die of 126.8 by 126.8 um. Its power at typ comes from the routed netlist simulated in Icarus
with the channel's activity (a 20 MHz clock and Poisson triggers at 200 kcps, 2 ms) and read by OpenSTA. The
figures of the flow and the sequencer's power are in the results below.

Results
-------

Every figure below comes from two whole runs of ``.ci/run`` on clean clones of commits 1f167f8 and 5141591,
which gave the same figures. In both, ``signoff run`` ended in SIGNOFF PASS for signoff/stretcher.toml and in
SIGNOFF OPEN for signoff/squill.toml, with the stability row missed and on the pending list. "Extracted stretcher" means
the channel's transistors with the stretcher core from its capacitance-only extraction and every other block from
its schematic with kit wire loads. A figure with seeds is the worst seed.

.. list-table:: Results of the whole sign-off run
   :header-rows: 1
   :widths: 30 16 12 22 20

   * - Row
     - Limit
     - Typ
     - Worst (corner)
     - Source
   * - channel_typ, gain
     - 114 to 126 uV/e
     - 119.82
     - 119.82 (typ)
     - extracted stretcher
   * - channel, gain
     - 114 to 126 uV/e
     - 119.82
     - 119.73 (slow_cold) to 120.07 (fast_hot)
     - extracted stretcher
   * - peaking_time, after the 27 C trim
     - 0.425 to 0.575 us
     - 0.501
     - 0.518 (fast_hot)
     - schematic
   * - held_error, 20 seeds
     - at most 6 mV
     - 4.37
     - 5.79 (slow_cold)
     - extracted stretcher
   * - droop at 85 C
     - at most 1 mV
     - 0.0087
     - 0.0214 (fast_hot)
     - extracted stretcher
   * - linearity
     - at most 0.5 %FS
     - 0.054
     - 0.071 (slow_cold)
     - extracted stretcher
   * - noise, estimate from .noise
     - at most 8 e rms
     - 5.01
     - 5.75 (fast_hot)
     - extracted stretcher
   * - pileup_close
     - 0 reads
     - 0
     - 0
     - extracted stretcher
   * - pileup_far
     - at most 6 mV
     - 1.74
     - 1.94 (slow_cold)
     - extracted stretcher
   * - trigger_threshold, 10 seeds
     - at most 1000 e
     - 400
     - 500 (fast_hot)
     - schematic
   * - power, both supplies of the transistor circuits
     - at most 13 mW
     - 4.82
     - typ only
     - extracted stretcher
   * - throughput at 200 kcps (stretch)
     - at least 50 %
     - 59.5
     - 59.4 (fast_hot)
     - model
   * - droop_stretch at 85 C (stretch)
     - at most 0.3 mV
     - 0.0087
     - 0.0214 (fast_hot)
     - extracted stretcher
   * - model_agreement
     - at most 0.5 %FS
     - 0.133
     - 0.136 (slow_cold)
     - model against extracted stretcher
   * - stability, 59 loops, missed
     - at least 45 deg
     - 46.6
     - 41.1 (fast_hot, write loop at 0.1 uA and 1.0 V)
     - extracted stretcher
   * - startup
     - at least 5 uA
     - 10.19
     - 7.44 (slow_cold)
     - schematic
   * - sequencer_bench
     - 0 failures
     - 0
     - typ only
     - RTL around the model
   * - reset_test
     - 0 unknown outputs
     - 0
     - typ only
     - RTL in Icarus
   * - flow_setup
     - at least 0 ns
     - 4.03 (slow stdcell corner)
     - 4.03
     - routed sequencer
   * - flow_hold
     - at least 0 ns
     - 0.124 (fast stdcell corner)
     - 0.124
     - routed sequencer
   * - flow_derate
     - at least 5 %
     - 5.00
     - 5.00
     - routed sequencer
   * - flow_violations
     - 0
     - 0
     - 0
     - routed sequencer
   * - write_delay (project)
     - at most 0.17 us
     - 0.123
     - 0.123
     - extracted stretcher
   * - after_long_read (project)
     - at most 6 mV
     - 1.68
     - 2.14 (fast_hot)
     - extracted stretcher
   * - long_read (project)
     - at least 3 us
     - 3.2
     - 3.2
     - extracted stretcher
   * - pileup_close_full_scale (project)
     - 0 reads
     - 0
     - 0
     - extracted stretcher
   * - pileup_close_small (project)
     - 0 reads
     - 0
     - 0
     - extracted stretcher
   * - trigger_floor, 10 seeds (project)
     - at least 270 e
     - 350
     - 300 (slow_cold)
     - schematic
   * - trigger_ceiling, 10 seeds (project)
     - at most 500 e
     - 400
     - 500 (fast_hot)
     - schematic
   * - trigger_release, 10 seeds (project)
     - 0 steps
     - 0
     - 0
     - schematic
   * - trim_code_range (project)
     - codes 1 to 6
     - 3
     - 1 (slow_cold), 6 (fast_hot)
     - schematic
   * - bias_loop (project)
     - at most -1 dB
     - -2.19
     - -2.19
     - schematic
   * - fast_noise (project), estimate from .noise
     - at most 45 e rms
     - 11.6
     - 13.7 (fast_hot)
     - schematic

The channel draws 4.82 mW from both supplies at typ, and the routed sequencer adds 59.6 uW with the channel's
activity, 4.88 mW in all.

.. figure:: channel_typ.png

   The channel bench at typ from the same run (extracted stretcher): pulses of 2000, 5000 and 9000 e, a 5000 e
   pulse read for 3.2 us under READ_REQ, and a 500 e pulse 20 ns after re-arm. The short spikes on SHOUT at the
   start of each track phase are the stretcher's input switch reconnecting the shaper to the amplifier's input,
   which sits at the held value. In this run they reach 36 to 97 mV and are back within 2 mV of the baseline
   12 ns after TRK rises. Drawn by scripts/plot_channel.py.

.. figure:: held_linearity.png

   Held peak against charge at the three corners and its residual from the straight line, from the linearity
   bench of the same run (extracted stretcher). The dashed lines are the 0.5% limit. Drawn by
   scripts/plot_linearity.py.

.. figure:: trim_codes.png

   The slow shaper's pulse at every trim code, from the trim search of the peaking bench at typ in the same run
   (schematic, 27 C and 3.3 V). Code 3 is the untrimmed setting. Drawn by scripts/plot_trim.py.
