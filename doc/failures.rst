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
