=====================
Doofold design notes
=====================

1. Design failures
==================

Each entry gives what was seen, the bench and corner, the cause and the fix.
Figures are from the schematic netlist.

1.1 Common-mode error of 21 mV
------------------------------

The first common-mode loop left the outputs at 0.821 V in op at tt, with an
error amplifier loaded by diodes. A diode-loaded stage gives the loop a
transconductance of at most the controlled sink current over 2nUt, so every
microampere of mismatch between the NMOS and PMOS mirrors costs several
millivolts. A slow integrating path now trims the vcmc diode current, and the
bias mirrors carry cascode replicas so that their units see the OTA's Vds.
op then gave 0.8003 to 0.8013 V over the corners.

1.2 False operating point at ff_hot
-----------------------------------

op at ff_hot settled with the outputs at 0.28 V and Vds/Vdsat of 0.03. The
first trim injector was a PMOS whose gate could rise no higher than the slow
amplifier's tail node, so at 1.98 V it could not turn off and forced 26 uA
into the vcmc diode. The injector is now a steering pair with a 20 uA tail,
which bounds the trim current and compares the integrator output with the
mirror node, so the mirror rests balanced.

1.3 Input noise of 24.8 uVrms
-----------------------------

noise at tt gave 24.8 uVrms against 15. Flicker noise of the folding sinks
dominated: the controlled share was 20 um2 and the fixed share 240 um2. The
fixed sinks are now 280/4 (1100 um2) and the controlled share carries 10 uA
in 40/4, which gave 12.2 uVrms at tt and 13.5 uVrms at ff_hot.

1.4 Common-mode phase margin of 54 degrees
------------------------------------------

stb_cm at tt gave 54 degrees. The 200 kohm averaging resistors and the
80 um2 gate of the error amplifier made a pole near 3 MHz on the averaged
node. A 0.25 pF MIM across each resistor carries the average past it, which
gave 79 degrees before the later changes and gives 61.6 degrees worst now.

1.5 Vds/Vdsat of 1.2 in the error amplifier at ff_hot
-----------------------------------------------------

op at ff_hot gave 1.20 on the error amplifier's output device, whose drain
sat on the vcmc diode. The vcmc diode was widened to 120/4 and the
controlled sinks to 40/4, which lowers vcmc by about 40 mV; the slow mirror
was moved into weak inversion for the same reason. The least figure rose to
1.567 at ff_hot, and is 1.61 now.

1.6 Start-up with mismatch missed the common mode
-------------------------------------------------

One of five start-up samples at tt ended with the common mode at 0.783 V.
The integrating pair was 2/2, whose threshold mismatch moves the common
mode one to one. The pair is now 20/4 and its mirror 8/10, and the five
samples settled in 2.0 to 3.9 us.

1.7 Pseudo-resistor too leaky at ff_hot
---------------------------------------

A stack of two back-to-back pfet_01v8_hvt pairs gave 0.46 Tohm and 0.45 pA
at 0.35 V at ff_hot. At 85 C the drain junctions, not the channels, set the
stack current, and longer channels did not help. Five pairs give 1.16 Tohm
and 0.26 pA.

1.8 Sense follower out of range at 0.45 V
-----------------------------------------

step missed swing_low at every corner, 0.399 V at ss_cold and 0.435 V at
tt. With the outputs held at 0.45 and 1.15 V the common mode settled 15 mV
low at tt and 49 mV low at ss_cold, because the nfet_01v8_lvt follower on the
low output needs 0.45 to 0.51 V of Vgs and its sink fell out of saturation.
Each follower gate now sits about 0.22 V above its output, set by 1.8 uA
through 125 kohm of res_high_po and bypassed by a MIM, with the replica lifted
the same way. The lift currents are taken back out of the outputs and of
vcmref, so neither the OTA nor the reference source carries them.

1.9 Common-mode overshoot after the slew
----------------------------------------

With the lift in place step still missed swing_high, 1.167 V at ss_cold.
At a fold ratio of 1.6 the outputs slew with +30 and -50 uA, the common mode
sagged 70 mV and the integrating trim wound up during the sag, so the rising
output overshot by 15 mV as the common mode recovered. The loads were raised
to 47.5 uA, a fold ratio of 1.93 to 1.94, which cuts the sag to about 12 mV.
A slower trim (0.1 uA tail) was tried as well; it moved swing_high by 0.2 mV
and broke Vds/Vdsat and the start-up with mismatch, so it was dropped.

1.10 vcmref pin drawing 50 nA
-----------------------------

op at tt showed vcmref at 0.7995 V: the NMOS that returns the replica's lift
current from vcmref sat at a different Vds from its diode and took 50 nA more
than the lift source gave, which the 10 kohm reference feed turned into
0.5 mV of common-mode error. The return mirror is now 2/16 in strong
inversion, so its diode sits near the replica gate's level, and vcmref holds
0.8001 V.

1.11 Start-up with mismatch after the lift
------------------------------------------

One of five start-up samples at tt ended with the common mode at 0.813 V.
The lift sources were 8/2, whose current mismatch moves the 0.2 V lift, and
with it the common mode, almost one to one. They are now 32/8.

1.12 Noise margin at a fold ratio of 1.9
----------------------------------------

Raising the fold current raised noise to 14.87 uVrms at ff_hot against 15.
The fixed folding sinks are now 525/6 (3150 um2) and the lift return sinks
10/8, which gives 12.9 uVrms at ff_hot.

1.13 Reversed loop read as 245 degrees of margin
------------------------------------------------

A test of stb_dm around an ideal double whose differential loop is positive
feedback printed a phase margin of 245 degrees, which would have passed the
row. The continuous phase of such a loop starts at 180 degrees, and the bench
added 180 to the phase at the crossing without wrapping it. Both loop benches
now wrap the margin into -180 to 180 degrees, so the reversed loop reads -115
degrees; the product's margins are unchanged.

1.14 Settling read from the first step
--------------------------------------

A test of step around an ideal driver that freezes before the main edge gave
a settling time of -862 ns, which would have passed the row. The last crossing
of the error band was searched over the whole run and found the first step.
The search now starts at the main edge, and the frozen driver gives no
settling time.

2. Open problems
================

2.1 Output offset
-----------------

The offset stretch row gives 45 mV at 3 sigma at tt. The junction of each
summing-node switch to its well on vcmref conducts about 1 pS in ngspice,
comparable with the pseudo-resistor stack, so the DC loop no longer has unity
gain and multiplies the OTA offset. The row gates nothing and is recorded
here.

2.2 Swing margin
----------------

The swing rows pass by 0.6 to 0.8 mV at ff_cold. The outputs are meant to
reach exactly 0.45 and 1.15 V, so only the closed-loop gain error of about
0.35% keeps them inside, and any common-mode error at the extremes or any
overshoot takes that margin away.
