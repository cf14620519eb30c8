Design failures and their fixes
===============================

Each note gives what was seen, its cause and the fix that is now in the design. The runs named are schematic
runs at the typical corner unless a note says otherwise.

Slow shaper peaked late with the real bias block
------------------------------------------------
With the bias block in place of bench sources the shaper peaked at 0.79 us at code 3 instead of 0.51 us,
and VMID moved by 33 mV during a 5000 e pulse. The off units of every trim bank were parked at the stage's
reference, and the grounded biquad capacitors returned to it, so signal current flowed into the reference
divider. The divider has tens of kilohms of source impedance, and S1 amplifies its reference by its noise gain
of 11. Trim banks now park their off units at VSS and the grounded capacitors return to VSS, which is the same
AC ground. VMID now moves by less than 1 mV and the shaper peaks at 0.507 us (peaking bench, trim search at
code 3).

First cut peaked at 0.56 us
---------------------------
S1 has a noise gain of 11, and with the default compensation its closed-loop bandwidth was only about 4 MHz,
which delayed the peak together with the other stages. S1's amplifier takes a smaller Miller capacitor, and every
time-constant capacitor is 0.94 of its synthesis value, so code 3 peaks at 0.5 us with the amplifiers' delay.

S3 could not swing to full scale with VLS at 0.24 VDD
------------------------------------------------------
With the reference of S4 at 0.2424 VDD, S4 needed a DC gain of 1 and S3 then had to swing 1.25 V below VMID at
full scale, which is below ground. S4 now has a DC gain of 1.5 and its reference, VLS, is 0.2667 VDD.

Shaper noise of 8.2 e
---------------------
The first amplifier had about 20 nV/rtHz of input noise. The input pair is now 160/1 um in weak inversion with a
6/2 um mirror, for 12 nV/rtHz, and the impedances of S2 and S3 were cut to a third and a half.

Discriminator too slow for short pulses
---------------------------------------
A single cross-coupled stage with a load ratio near one regenerated too slowly to catch the 30 to 40 ns pulses
just above threshold, and the threshold read 900 e. A preamplifier of gain 4 now sits ahead of a hysteresis stage
with a load ratio of 1.05, which gives about 3 mV of hysteresis. Note that a ratio of 1.1 gives 15 mV, so this
ratio must be handled with care.

Sequencer saw two clock edges per period
----------------------------------------
In d_cosim the write lasted 6 cycles instead of 13. The input bridge had a band between its low and high
thresholds in which it passes an unknown state. On the slow, loaded clock edge Icarus saw 0 to x and then x to 1,
which are both rising edges. The input bridge now has a single threshold at half of VDDD.

Kit cells driven from their outputs
-----------------------------------
The sequencer's input cells were written with the input pin first, so they drove the bench nodes. The kit's
cells take their ports in the order X A VDD VSS (Y A VDD VSS for an inverter). The bench now follows that order.

Channel operating point did not converge
----------------------------------------
With the sequencer in d_cosim the operating point failed and the transient aborted. At the operating point the
co-simulation drives every output low, which was the Gap phase, so the hold node had no DC path at all. The track
and write lines now leave the sequencer active low and are taken from the level shifters' complement outputs, so
the stretcher tracks while the logic drives its outputs low, and the operating point converges in gmin stepping.

Time step stalled where two sequencer outputs fell together
-----------------------------------------------------------
The whole-channel transient stopped with "timestep too small" at the end of the first read, where RD and VALID
fall in the same instant. The output bridges had 100 ps edges. With 1 ns edges into the kit cells the run goes
through, and the cells still give the level shifters their own real edges.

Whole-channel runs took four times too long
-------------------------------------------
A 5 us stretch of the channel bench took 153 s, with 4400 of 15000 time points rejected. A kit buffer on the
sequencer's clock input forced small steps at every one of the 40 clock edges per microsecond. The sequencer's
inputs now reach the logic through the bridge alone, because no analog block sees them, and the same stretch
takes 41 s.

Stretcher read loop closed with positive feedback
-------------------------------------------------
The class B output follows the non-inverting sense of the hold-side input, so taking the read output from that
node closed the read loop with the wrong sign. The read output now comes from a mirror of the pull-up node.

Stretcher read loop had no gain at balance
------------------------------------------
A class B output with no standing current gives no gain near balance. In read, 0.6 uA is injected into the
pull-up node and balanced by a matched quarter current at the read output, so read settles where write ended.

Quarter-size copy gave 20 mV of error
-------------------------------------
A copy device was drawn with another length than the diode it copied, and the short-channel threshold shift broke
the ratio. Every ratio in the stretcher is now made of identical unit devices with m.

Hold jumped by 6 mV at the start of read
----------------------------------------
At the end of write the input has fallen below the hold, so the hold-side input device is off, and read draws its
channel charge from the hold when it turns on. Shortening the input pair from 1 um to 0.5 um cut the jump to
0.5 mV.

Read loop rang and write loop had 44 degrees at 1 uA
----------------------------------------------------
With 1 pF at DRIVE the read loop rang, and 2 pF cured it. With a pull-up ratio of 4 the write loop was too fast
for the pull-up node's pole at low current. A ratio of 3 gives 58 degrees at 1 uA and still slews full scale.

Fast path inverted and its threshold rose with overdrive
--------------------------------------------------------
Adding the discriminator's preamplifier inverted the output, which crossing the hysteresis stage's inputs
restored. A pulse just above threshold needs about 80 e of overdrive to flip the discriminator, so the threshold
offset was lowered from 0.0105 to 0.0085 VDD. The staircase threshold is now 400 e at the typical corner.

Stretcher held error spread of 3 to 4 mV over seeds
---------------------------------------------------
With 5 uA of read bias in the stretcher, the ratio errors of its small copy devices scaled with that current and
the held error spread by 3 to 4 mV sigma over mismatch seeds. The read bias is now 0.6 uA, and the spread is
about 0.4 mV sigma.

One stretcher seed stopped with a time step too small
-----------------------------------------------------
A held run stopped on the RDB phase line while the phase lines had no wire load. With kit wire loads on every
phase line, as the channel top has, and the pull-up ratio of 3, it has not recurred.

Loop phase read a full turn off
-------------------------------
The fast shaper's integrator loop printed a phase margin of 415 degrees, because ngspice's unwrapped phase jumped
by a turn near a doublet. The stability bench now folds each crossing's phase into one turn below zero.

Linearity of 2.78 %FS and gain of 114 uV/e at slow_cold
--------------------------------------------------------
At slow_cold the 9500 e pulse was compressed and the channel gain fell to 114.13 uV/e. The cause was S2, not S3.
S2's class A pull-up was eight bias units, 59.5 uA at the 7.44 uA master current of slow_cold, while a
full-scale pulse needs about 60 uA into S3's input resistor and S2's own feedback resistor. S2 ran out of pull-up
current and S3's low swing followed from it. The miller_amp now has separate multipliers for its tail and its
pull-up (mtail, mout), and S2 takes 16 pull-up units, about twice the worst full-scale load at every corner, so
the margin is a ratio of currents and no longer depends on the master current. The linearity bench now reads
0.054, 0.069 and 0.296 %FS at typ, slow_cold and fast_hot, and the channel bench 119.9, 119.7 and 119.8 uV/e
(schematic, one run each, before the stretcher changes).

Trim search picked code 0 at slow_cold
--------------------------------------
At 27 C the needed capacitance factor runs from 0.80 at the slow process and passive corner to 1.22 at the fast
one, amplifier delays included. With steps of 0.0714 from 0.78 that spans codes 0.3 to 6.2, wider than the codes
1 to 6 that leave a spare code at each end. The bank is now 0.711 plus 0.09 per code (0.711 to 1.341), which
puts the corners at codes 1.0 and 5.7. The peaking bench picks codes 3, 1 and 6 at typ, slow_cold and fast_hot,
with peaking times of 0.501, 0.496 and 0.518 us.

Slow shaper noise of 7.4 e at fast_hot
--------------------------------------
The shaper alone gave 891 uV rms at SHOUT at fast_hot against a budget of 5 e. The device list of .noise named
four large contributors: the reference divider's noise on VMID, amplified by S1's noise gain of 11 (404 uV); RD
(361 uV); the S1 input pair, whose single 160 um fingers added gate-resistance noise and which sat in moderate
rather than weak inversion (446 uV); and the S1 mirror (284 uV). S1's reference now comes through a 2 MOhm and
20 pF low-pass (8 kHz), its pair has 16 fingers and twice the tail current, and its mirror has a W/L of 1.5. The
noise bench now reads 5.01, 4.22 and 5.72 e at typ, slow_cold and fast_hot. Three other attempts were tried and
dropped. A larger Miller capacitor in S4 saved 0.05 e but cost 3% of gain and 7% of peaking delay. RC filters on
VMID and VLS for S2 to S4 added as much resistor noise as they removed. A 3/4 um mirror with S1 at twice the tail
current pushed the mirror to the edge of triode and raised the bias noise to 974 uV.

Trigger threshold spread of 200 to 550 e over seeds
---------------------------------------------------
The trigger bench gave thresholds of 200 to 550 e over ten seeds at each corner, against a window of 270 to
500 e. The fast stages' offsets reached FOUT with DC gains of 3 and 2 (FOUT less VMID is 3 Vos2 less 2 Vos1), which
gave 8.4 mV sigma at FOUT over 30 seeds in scratch operating-point runs, and the discriminator added 2.3 mV sigma.
Against 88 mV per 1000 e that is 100 e sigma. Four times the area of the fast amplifiers' pair and mirror would
only have halved it. The discriminator's input is now AC-coupled (2 x 5 pF) and returned to VMID through 2 MOhm,
so the fast stages' offsets no longer reach it, and its pair is 40/1 um with 3/6 um loads for 1.2 mV sigma. The
trigger bench now gives 350 to 400 e at typ, 300 to 350 e at slow_cold and 400 to 500 e at fast_hot over ten
seeds each.

Undershoot of the first coupling built up over a pulse train
------------------------------------------------------------
With a plain 20 us coupling, each pulse left an undershoot of about 0.34 mV per 1000 e at FOUT, and in the
pile-up bench the first 500 e pair sat 9 to 10 mV low after the 40000 e before it, which would have hidden it at
typ and fast_hot. The restoring resistor is now cut while the discriminator's output is high, so the part of a
pulse above threshold leaves no undershoot. An RC timer of about 2 us closes the path again if the output stays
high, so the input cannot stay stuck after power-up. A 500 e pulse 3 us after four 10000 e pulses fires at typ and
fast_hot in a scratch run.

Two 500 e pulses 120 ns apart gave one trigger at slow_cold
-----------------------------------------------------------
Between the two pulses FOUT stayed below the release level for only about 15 ns, while the discriminator needed
about 30 ns to respond. The fast shaper's time constants are now 15 ns instead of 20 ns, and both discriminator
stages run at twice the current. The pileup bench gives 0 reads for every small pair at every corner, and every
pair shows a PILEUP pulse or two TRIG_OUT edges.

Threshold rose after the shorter shaping
----------------------------------------
With 15 ns shaping the fast gain fell to 80 mV per 1000 e and the thresholds rose to 425, 475 and 525 e at typ,
slow_cold and fast_hot. The gain of the second fast stage went from 2 to 2.6 and then to 2.75, which gives 112 mV
per 1000 e and centres the threshold between the corners.

Write started 0.173 us after a small pulse at the worst clock phase
-------------------------------------------------------------------
Once the small pulse of the channel bench was moved to just after re-arm, it fell at a clock phase that the other
pulses had not covered, and its write started 0.173 us after the step against the 0.17 us of the write_delay row.
The synchroniser's first stage sampled on the falling edge and its second on the rising edge, and the phase
outputs are registered from the next state, so a trigger that just missed a falling edge waited 2.5 periods. The
stages now sample on the rising and then the falling edge, each still with half a period to resolve, and the
state register takes the trigger at the next rising edge. The channel bench gives 0.124 us at typ.

Long wires on the read loop's low-current nodes
-----------------------------------------------
The first drawn core sent every net that spans rows to a trunk on the far left, which left about 109 fF on the
pull-up node, 44 fF on copy, 64 fF on turned, 47 fF on up and 39 fF on down. The read stage runs at a fraction of a
microampere, so those tens of femtofarads moved its second pole close to the read loop's crossover. On the
extracted core the droop bench read 0.73 mV at fast_hot and 85 C against 0.06 mV on the schematic, because the
read loop was still settling 1 us into the read, and the held error at typ over 20 seeds was 11.4 to 15.1 mV.
Each such net's vertical trunk now sits in the middle of its own devices, and the rows were reordered. The same
benches then gave 0.089 mV and 2.28 to 5.17 mV (extracted, before the last stretcher changes).

Hold and drive capacitors coupled
---------------------------------
With the top plates of the hold and drive capacitors 3 um apart, the extraction showed 1.8 fF between HOLD and
DRIVE. The gap is now 6 um with a grounded TopMetal1 strip between the plates, and the coupling is 0.007 fF.

Extracted read loop had no operating point
------------------------------------------
With an earlier extracted core the stability bench found no DC operating point for the read loop, fell back to a
transient one with OUT at 0.67 V instead of 1.0 V, and printed ``fail`` for its margin. The operating point was
fragile, not the layout wrong. The read stage's standing current was raised to 1.2 uA with the stretcher's
balance change, and the loop now converges with 49 degrees at typ.

Every pulse held 4 to 11 mV high at fast_hot
--------------------------------------------
The write loop and the read loop share the input pair, so the pair's offset cancels only if the write ends at
the operating point that read uses. The write ended when the pull-up had stopped charging the hold, at about
10 nA, while read balanced the pull-up node at 0.6 uA. The pull-up node therefore ended the write about 0.3 V
closer to VDD than in read, where the second-branch copy XM9 had only 0.29 V of source-drain voltage at fast_hot
and its output conductance mattered. That step was 8.6 mV at the input at fast_hot and 2.5 mV at typ, and it grew
with the bias current and the temperature. The pull-up node now carries one VBN unit in every phase, three more
units take the standing current of the pull-up from the node lift, and a one-way diode passes only the excess to
the hold. The write then stops where the pull-up node carries the read current, and what is left is set by
ratios of matched devices. The held bench then gave 4.14 mV worst over 20 seeds at fast_hot (on the stretcher's
own extracted layout).

Held-error measurement took the tail of the pulse before
--------------------------------------------------------
With the shaper's own pulses 2.5 us apart in the held bench, one slow_cold seed read 37 mV. The tail of the
full-scale pulse at the start of the search window stood higher than the peak of the 5% pulse that followed it,
so the script compared the 5% pulse's held value with the wrong peak. The peak is now taken over the write and
gap before each read (0.7 us), which holds the shaper's peak at every corner, and a test with a tall tail before a
small pulse covers it.

Held error of the 5% pulse at slow_cold
---------------------------------------
At slow_cold the 5% pulse is held low on the extracted core, where the write loop's last nanoamperes set the held
value (design review X1). Three attempts are recorded, each with held at slow_cold over 20 seeds.

#. The write balance above with the stretcher's first drawn core, before the measurement repair: 37.1 mV worst
   (the wrong peak above), 5.78 mV worst once the peak was taken over the write and gap.
#. A compact drawn core of 15216 um2, in which the internal phase lines late and lateb ran to trunks on the far
   left and carried 88 and 77 fF: 6.6 to 13.3 mV, every seed above 6 mV. The late line rises through a weak
   PMOS, so its timing against the hold switch and the dummies moved. Moving those two lines off the left trunks
   cut them to 58 and 33 fF, but that core was not simulated again.
#. The stretcher's own drawn core of 32902 um2, with short late and lateb lines (42 and 15 fF), on the final
   circuit: 1.89 to 6.40 mV, three seeds above 6 mV. This is the core that is kept.

The row stays on the pending list with its figures.

A fourth attempt followed the read-loop repair below. With the copy node at twice the current and the
second-branch mirror back to 8/2 um, held at slow_cold over 20 seeds gives one seed (sample 4) at 11.05 mV and the
other 19 within 6 mV.

The cause of that seed was found in the bench. Its operating point failed, ngspice fell back to a transient start,
and the run began with S1's filtered reference far from VMID, so SHOUT sat near 1.98 V through the whole run and
the three held values read 1.977 to 1.983 V. The figure of that seed measured a stuck shaper, not the stretcher.
A 1 TOhm shunt on every node let that seed converge and hold its pulses within 3.95 mV, and the note first
blamed the stretcher's pull-up source between XM13 and XM14. That was wrong. At time zero the held bench is in
track, so XM14 is on and holds that node at VDD. With the shunt removed and 1 pA injected into each stretcher node
in turn, one node moved by 7 V, against under 200 kOhm on every other node. It is the read stage's ``down`` node
between XM24 and XM25, which nothing drives in track, write and gap. ngspice's own report of the failed operating
point named no node. XM51 now ties ``down`` to DRIVE until the gap, the shunt is gone, and that seed converges
directly (signoff sim held, slow_cold, extracted). The first three attempts were made before the held bench's
peak window was mended or on other cores, and their figures stand as recorded.

The held bench's step also went from 1 ns to 2 ns. On the same four seeds of slow_cold, the held errors moved by
0.06 mV or less and the run took 30% less CPU time.

Read loop at 43 degrees at fast_hot on the drawn core
-----------------------------------------------------
The whole run on the drawn core gave 43.1 degrees for the read loop at fast_hot, against 45. The copy node of the
read stage ran at a quarter of the pull-up node's current, and its pole sat too close to the crossover with the
extracted wiring. XM22 is now half of XM12 and XM24 half of XM23, and the second-branch mirror is back to 8/2 um.
The stability bench then gives 53.2 degrees for the read loop at fast_hot, and 47.1 degrees for the worst loop
there (the write loop at 1 uA).

Noise bench read 1931 e at typ
------------------------------
The whole CI run after the read-loop repair gave 1931 e of noise at typ. The operating point of the noise bench
failed, ngspice fell back to a transient start, and the 40 us reference filter of S1 had not settled, so the shaper
sat at 2.16 V with almost no gain. The cause was the stretcher instance in read. Its pull-up source node between
XM13 and XM14 has both devices off in read and is held only by leakage, and Newton iteration does not converge on
it. A 1 TOhm resistor from that node alone to ground let the operating point converge (a debug deck, not kept).
A 1 TOhm shunt on every node stood in for a fix for one release. XM49 now clamps that node to VSS while XM14 is
off, the shunt is gone from the noise, held and stability benches, and the noise bench reads 5.01, 4.22 and 5.73 e
at typ, slow_cold and fast_hot with no fallback to a transient start (signoff sim noise, schematic stretcher).
Without the clamp and without the shunt the same bench reads 1923 e at typ.

Unknown-output check of the sequencer bench never fired
-------------------------------------------------------
The bench's check for unknown outputs used ``$isunknown`` on a variable bit-select, which Icarus 13 reported as
unknown on known bits, so the check was disabled by its own guard and a planted X on a stand-in model went
unseen. The bench now compares each output with explicit ``!==`` against 0 and 1, and its test with a planted
X fails as it must (tests of the sequencer bench).

Reset at time zero raced the scoreboard
---------------------------------------
The X to 0 edge of RST_N at time zero raced the scoreboard's event control, and a check at time zero saw the
outputs before the reset had acted. The bench now asserts reset at 1 ns and watches the outputs from 1 ns after
it.

Model triggers counted another photon's charge
----------------------------------------------
In a first cut of the channel model each photon's trigger window ran in a forked copy of an automatic task, and
Icarus shared the task's charge variable between overlapping copies, so one photon's window counted another's
charge. The model now keeps running totals of the charge that has arrived and left the window, scheduled by
delayed non-blocking assignments. The model's tests of the threshold and of a pair inside the resolving time
cover it.

Model record of 200 kcps took 6 minutes
---------------------------------------
The first Poisson record of 20000 pulses took about 6 minutes in Icarus. The model now uses static tasks, finds
each peak by Newton steps on the analytic derivative from the best clock-edge sample, and leaves OUT alone in
track during long records. The record now takes about 33 s, of which the 20 MHz clock alone takes 16 s.

Shaper fit placed its input half a sample late
----------------------------------------------
The model bench's step convolution placed each input change half a sample late, about 1 ns per stage, which a
synthetic shaper with a known 5 ns input lag showed as 9 ns. The convolution now takes each change at its own
time, and a test holds a late step's response to the exact first-order answer.

Flow failed under a parallel make
---------------------------------
Once ``make check`` ran the tests and the sign-off runs side by side with ``make -j``, the flow bench stopped
in its floorplan with "No rule to make target 2_1_floorplan.sdc". The flow script's own make inherited the
parent's job server through MAKEFLAGS and ran the stock flow's steps out of order. The script now clears
MAKEFLAGS before it starts the flow, and ``make -j3 flow`` gives the same figures as the serial run.

Write loop under 45 degrees at 0.1 uA on the drawn core
--------------------------------------------------------
Once the stability bench broke the write loop at 0.1 uA, it read 22.3 degrees at fast_hot on the drawn core
(25.5 degrees with the same circuit on the schematic plus the old wiring as lumped loads, 53 degrees on the bare
schematic). At 0.1 uA the one-way diode XM41 has about 1.8 uS, so the pole at the lift node falls to a few
megahertz, under the loop's crossover near 10 MHz. Its capacitance was 12 fF of devices and 47 fF of wiring. The
pull-up node's pole (15.5 uS on 64 fF of devices and 66 fF of wiring) adds another 20 degrees.

The trade is between this margin and the held error. The crossover sets how far the hold lags the shaper's peak,
and every attempt that slowed the loop raised the full-scale held error. On the 2 pF core at slow_cold with no
mismatch, the full-scale error of -4.1 mV split into -1.0 mV of lag at the hold's highest point in write, -2.0 mV
as lift falls after the peak and couples through XM41, +0.6 mV as the hold switch opens, and -1.4 mV between
OUT and the hold in read (signoff sim held, slow_cold, with the hold saved). Each attempt below was run on the
drawn core at fast_hot for the margin and at slow_cold for the held error.

#. Short local wiring of lift, pull-up and pull-down in the layout (12, 25 and 9 fF). The write loop at 0.1 uA
   reads 41.1 degrees (44.9 at 0.4 V), the track loop 42.3 degrees with the pull-down ratio of three (46.1 with
   two), and every other loop 45 degrees or more. Held error over 20 seeds at slow_cold 5.82 mV.
#. XM12 of one unit, XM13 of three and XM23 of four units of XM24, so the pull-up node and lift carry less
   device capacitance: 42.5 degrees. With the input pair at 6 um instead of 8 um, 45.8 degrees, but held error
   over 20 seeds at slow_cold of 6.64 mV (sample 9, four seeds over 6 mV). A one-way diode of 1 um instead of
   2 um, which halves its coupling as lift falls, gave 44.6 degrees on top of that, and 43.3 degrees with the
   6 um pair on the kept core.
#. On top of the second, hold switches XM34 and XM35 doubled with their dummies, which lowers the switch pole in
   the sensed path:
   44.5 degrees with the 8 um pair and held error of 10.4 mV at slow_cold sample 19, and 47.7 degrees with the
   6 um pair and 6.15 mV on three seeds. The larger switches inject more charge than the dummies take back.
#. A larger hold capacitor, with the error centred by a trim. Loop decks on the extracted core with capacitance
   added at single nodes showed where the phase goes at fast_hot. An ideal short across the hold switch gave the
   write loop 3.9 degrees and the track loop 6.6 degrees, 10 fF more on lift cost 5 degrees, and 1.5 pF or 2 pF
   more on the hold gave 48.3 and 50.4 degrees, because the crossover falls under the lift pole. A larger hold
   also halves the pedestal of the hold switch and the coupling of lift's fall. Every term of the split above is
   negative, so a trim device beside XM28 (a quarter of it) raised the read balance and moved OUT 1 to 3 mV
   above the hold. A trim on the write side instead, a fifteenth of XM13 added to lift, raised the write loop's
   gain and cost 2.5 degrees. Two drawn cores were run through the benches.

   With a 4 pF hold, a pull-down of four times its diode, hold switches and dummies of twice the size and the
   trim, the stability bench read 49.3 degrees at fast_hot and 54.7 at slow_cold, and at typ the read loop's
   operating point did not solve without the transient start, so the bench stopped there. Held error
   over 20 seeds at slow_cold was 8.24 mV on the full-scale pulse and 25.5 mV on the small pulse after re-arm
   (see the next note). With a 3 pF hold, a pull-down of 3.5 times its diode and XM14 of 16 um, the stability
   bench read 46.2 degrees at fast_hot, but the held error over 20 seeds at slow_cold was 6.36 mV (sample 8, the
   small pulses now high), and the read loop's operating point at slow_cold no longer solved without the
   transient start, so the stability bench stopped. In the same deck at typ, trims of 0.5, 0.6 and 0.7 um did
   not solve while 0.3 and 1 um did, so the cause was not found. A trim of 0.3 um centres the error too little.
   The 2 pF core was kept.

   The lag of the hold at the peak grows much faster with the hold than a smooth CR-RC4 pulse of the same
   peaking time predicted. With the shaper's own pulse the full-scale lag at slow_cold was 6.2 mV at 4 pF
   (1.5 mV with a smooth pulse and 2 pF added to the kept core), because the write loop runs linear with the hold up to 157 mV behind the
   rising input, and that delay sets how far the input has fallen when the hold meets it. Loop decks for the
   held error must therefore be driven by the shaper's own pulse.

Earlier tries on the old wiring pointed the same way. A pull-up ratio of two (XM13 of four units, XM40 of two)
gave 35.8 degrees and a full-scale held error of 8.4 mV at slow_cold, and a ratio of 1.5 gave 42.6 degrees and
9.3 mV at fast_hot. A resistor in series with the hold capacitor adds a zero at 1/RC and gave up to 38.6 degrees
at 16 kOhm, but the sensed voltage then leads the held one, so the lag grows by RC. A first try at a ratio of two
kept XM40 at three units, and the write then stopped with 0.6 uA of imbalance in the pull-up node, which read as
6 mV of extra held error.

Hold left high after re-arm with the 4 pF hold
----------------------------------------------
With the hold at 4 pF and the pull-down at three times its diode, the held bench's small pulse, which follows a
full-scale read after 0.25 us of track, was held 30 to 161 mV high at slow_cold over 20 seeds. The pair's tail
gives about 14 uA at slow_cold, so the pull-down sank 29 uA into 6 pF (hold and the preset drive capacitor) and
the hold had come down only to about 0.58 V when write began. A pull-down of four times its diode left 30 mV at
slow_cold without mismatch, and 25.5 mV of held error on one of 20 seeds. Five times settled within 2 mV in a
deck without mismatch but left the track loop at 44.9 degrees at fast_hot in the loop deck. The hold is 2 pF again, with the pull-down at three times.

Read loops in one deck had no operating point at a crossing
-----------------------------------------------------------
Once the stability bench ran the read loop and the output buffer at three levels in one deck, ``make crossings``
stopped at ss, 3.0 V and -40 C with typical passives, because the deck had no DC solution without the transient
start. Each level's part of that deck solved at once on its own, so the fault was the solver's gmin stepping on
the larger matrix and not the circuit. The read loop and buffer now run in one deck per level, as the write and
track loops do, and the bias loop in a deck of its own. The 59 margins at the three corners are unchanged.

Track loop lost margin with a standing current in the pull-down node
--------------------------------------------------------------------
A 0.6 uA source into the pull-down node made both halves conduct at balance in track, so the diode poles no
longer fell with the net current. The loop's transconductance doubled, though, the crossover rose from about 10
to 17 MHz and the track loop fell to 27 degrees at fast_hot on the old wiring. The source was dropped.

Pull-down ratio of two left the next hold high at slow_cold
-----------------------------------------------------------
With the pull-down at twice XM15 the track loop gained margin, but the held bench's small pulse, which follows a
full-scale read after 0.25 us of track as a pulse right after re-arm does in the channel, was held 6.7 mV high at
slow_cold sample 2. The hold had not come down from 1.56 V when write began. A ratio of three brings it down in
time (1.95 and 1.19 mV on the first two seeds) and costs about 4 degrees of track margin.

Read-stage tie closed across read's first nanoseconds
-----------------------------------------------------
The first tie of the read stage's down node to DRIVE was gated by RDB, so it overlapped XM25 as read began and
pulled DRIVE down by about 150 mV, a held error of about 200 mV. It is now gated by lateb, which opens in the gap
before XM25 closes.

Drops into shared layout channels collided
------------------------------------------
When the VBN and pull-up rows came to share one channel, drops from the two rows met in Metal3 and Via2 (rules
M3.b, V2.a, V2.b) and one local column fell off the 5 nm grid. The layout script now checks the Metal3
clearance of every drop and moves the upper row right in 200 nm steps until the drops clear, and it rounds
column and row positions to 10 nm. A drain pad turned down on a 0.5 or 0.6 um gate came 150 nm from the gate
pad against 210 nm, and moves out by up to 80 nm.

Cheaper benches that broke the co-simulation
--------------------------------------------
To save CI time the sequencer's clock was made in the event domain (d_osc), then as a smooth analog source, then
inside the Verilog around the sequencer. Each gave "time reversal" errors from the Icarus shim, which void a run,
because clock events reached the logic at time points that the analog solver later rejected. The Verilog clock
also saved only 15% on the trigger bench, because the analog step still breaks at every digital event. The
benches keep the pulse clock. An adaptive time step in the held bench saved 32% but moved the full-scale held
error by 0.3 mV against a 1 ns reference, so the held bench keeps a fixed largest step (now 3 ns, which reads
0.047 mV under a 1 ns reference on the worst slow_cold seed).

Clock edges of 5 ns in the sequencer's pulse clock also gave the time reversal, for only 5% fewer iterations.

Benches that cost less but moved their figures
----------------------------------------------
Three further savings were tried and dropped. Removing the trim level shifters from the held bench moved the
held error of slow_cold seed 2 from 5.816 to 4.906 mV, because mismatch draws follow the netlist's device order
and every later device got a new sample, so a bench with seeds keeps its device list and order. Model pulses
2.2 us apart instead of 2.5 us raised the transistors' held values at slow_cold by up to 0.77 mV through the
previous pulse's tail and the preamplifier's decay, while the model's held values did not move, so the
agreement figure changed from 0.145 to 0.082 %FS for a reason of the bench and not of the channel. Splitting the model's agreement run into two parallel halves held the second half
0.7 to 1.5 mV higher without the earlier pulses. The model bench's decks now use a largest step of 4 ns, which
raises the transistors' held values by up to 0.26 mV and moves the agreement from 0.143 to 0.133 %FS at typ.

