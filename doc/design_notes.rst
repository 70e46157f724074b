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

1.15 Reset switch leak multiplied the offset
--------------------------------------------

The offset stretch row read -45 mV at 3 sigma at tt. The pfet that reset each
summing node had its n-well on vcmref, and that junction's conductance, about
1 pS in ngspice, was comparable with the 1 Tohm pseudo-resistor, so the DC gain
from an OTA input offset to the output was near 11. Each reset path now lies
across its feedback capacitor like the pseudo-resistor, as two back-to-back
switch pairs with wells on their own sources around 0.44 Mohm of poly, so no
junction runs from a summing node to a fixed potential. dc_gain reads 0.9992 to
0.9997 over the corners and the offset row 3.7 mV at 3 sigma.

1.16 Swing under supply ripple
------------------------------

With 5 mV at 100 kHz and 5 mV at 1 MHz on the supply, step missed swing_low at
tt by 0.24 mV. The output common mode followed the supply at 1 MHz at -13.4 dB.
Supply ripple moves vbp against vdd by 9 mV a volt through the tail's gate to
drain capacitance, and the PMOS sources' current change was no longer cancelled
by the sinks, because vbn, loaded by 35 pF of sink gates from a 10 uA diode, lags
at 1 MHz. A 1 pF MIM from vbp to vdd changed nothing, since the PMOS gates
already put about 19 pF there. The vbn branch now carries 80 uA, which gives
-23 dB at tt (psrr bench, psrr_cm_1mhz_db).

1.17 Gain row against swing rows
--------------------------------

A ratio of 4 left the swing rows under 1 mV once the ripple was added. Each
feedback unit is now 15.70 um square against 15.66 um for an input unit, a
ratio of 3.980. With the gain at the extremes raised (1.22), the gain reads
3.963 to 3.967 V/V over the corners.

1.18 Offset gain read from two operating points
-----------------------------------------------

The first dc_gain bench took the difference of two operating points 1 mV apart.
At ff_hot it read 0.974 with reltol 1e-4 and 0.991 or 1.013 with tighter
tolerances, which needed ngspice's transient fallback. The bench now takes the
DC transfer function at the operating point (.tf), which reads 0.9996 there.

1.19 Common-mode offset of 2.5 mV sigma
---------------------------------------

op with 30 mismatch samples at tt gave an output common mode of 2.47 mV sigma
against the own row's 1 mV. A sensitivity run (1 mV of threshold on each device
in turn, times its threshold spread over the samples) named the lift sources,
the replica follower, the trim pair and the trim mirror. Their areas were raised
about fourfold, the replica was built of two follower units and four lift
units, and the trim pair grew to 160/16. The large trim pair on sc first cut the
common-mode margin to 39 degrees; it now reads sc through 0.5 Mohm, which gave
71 degrees. Widening the trim mirror pulled the integrator's rest level down and
left the steering device at Vds/Vdsat 1.41 at ff_hot, so the mirror kept its
shape. The common mode now spans 0.7977 to 0.8023 V at 3 sigma on the schematic.

1.20 Reset pulse counted as ready
---------------------------------

The first reset bench found no rising edge of its ready flag after rst fell,
because the outputs and summing nodes already sat at rest while the reset paths
still held them. The ready flag of startup_slow and reset now also requires pup
low, since the driver has no signal gain while its reset paths conduct.

1.21 Fold ratio on an extracted OTA
-----------------------------------

The op bench read the fold ratio from the tail and sink devices by name, which
an extracted netlist numbers afresh. The audit script now sums the input pair
(the OTA's only pfet_01v8_lvt devices) and the folding sinks (its nfets of 2 um
or longer) from the device table, both sides together.

1.22 Gain at the step's extremes
--------------------------------

ol_gain gave 51.4 dB at ss_hot and 52.0 dB at ff_hot with the outputs held at
0.45 and 1.15 V, against 63 dB aimed for. At 0.45 V out the NMOS cascode kept
0.12 V for 0.11 V of Vdsat, because vbnc put the folding node at 0.33 V. The
vbnc diode is now 3/4 rather than 1.85/4, which rests the sinks near 0.25 V and
gives 61.4 to 64.7 dB over the corners, with the least Vds/Vdsat still 1.63
(op, ff_hot, schematic).

1.23 Start-up after the trim pair grew
--------------------------------------

With the trim pair at 160/16, startup missed at three corners (1026 us at
ss_cold): the summing nodes sat 55 mV under the output common mode. The larger
gate behind the 0.5 Mohm filter slowed the trim loop so much that the common
mode was still at 0.745 V when the power-up pulse ended at 22 us, and the
summing nodes kept that level. The trim pair went back to 80/16, which gives
12.3 us at tt; the common-mode offset stayed at 0.76 mV sigma.

1.24 Steering device after the layout's finger counts
-----------------------------------------------------

Once the drawn finger counts went into the schematic, op at ff_hot gave
Vds/Vdsat 1.43 on the steering device xmja, which carries 10 uA in 20/1 with
0.19 V of Vdsat. It is now 40/1, which gives 1.63.

1.25 Lift resistors drawn in segments
-------------------------------------

The first drawn cmfb made each poly resistor of contacted segments, which
extracted 18% above the schematic (155 against 131 kohm for a lift resistor),
because every segment adds two heads. Each resistor is now one snake body of
res_high_po_0p35, and the schematic gives the extracted length, so both read
125.0, 200.1 and 500.1 kohm at tt.

1.26 Common-mode drift from layout coupling
-------------------------------------------

With the extracted cmfb, step left the output common mode 2 to 3 mV low for
about 1.5 us after the main edge (0.7973 V at ff_cold) and swing_low kept only
0.25 mV, where the schematic settled within 0.4 mV. An operating point with the
outputs held at 0.45 and 1.15 V gave the same common mode on both netlists, so
the sensing was symmetric. The extraction showed 5.5 fF from one output to the
trim integrator node vi and 5.5 fF from the other to the trim pair's filtered
gate sf, against 0.3 fF and 0.2 fF from the opposite outputs, so each step
coupled about a millivolt into the slow path. The metal2 trunks were reordered
with a vss shield between the trim nets and the swinging ones, which leaves
under 0.15 fF from any output-side net to vi, sf, dm or it, equal on both sides
within 0.01 fF. swing_low now keeps 2.3 mV (step, ff_cold, extracted).

1.27 Two-pole model settled early
---------------------------------

The first model, a DC gain with two poles fitted to ol_gain, settled in 231 ns
at ss_hot against 337 ns for the transistors (31% apart). The transistor step
kept a tail of a few millivolts decaying with about 90 ns, and its open-loop
response rose 2.5% over the two-pole line between 0.5 and 5 MHz: a doublet
near 2 MHz, from the common-mode sense network's lift resistors and follower
gates on the outputs. The fit now reads the doublet from that rise and the
model carries it, which brings every corner within 7.1% (model bench).

1.28 Swing knee that could not compress the gain
------------------------------------------------

A logistic knee between the pinned output levels could not lower the gain at
0.45 and 1.15 V out to the transistors' 62.3 dB against 67.0 dB at rest, because
the knee that bends it that far also bends the gain at rest. The model's first
stage now has a load that grows with the square of its output, fitted from the
gain at the extremes, and the knee stays narrow at the pinned levels. THD on the
model went from -110 to -76 dBc at ss_hot.

1.29 Open-loop step that crawled
--------------------------------

The first slew fit stepped the OTA's inputs in the ol_gain arrangement. With
the feedback network's summing nodes floating there, its pseudo-resistors
conducted once the outputs left their range, and ngspice took three to fourteen
minutes a corner; at the planted bias fault it had not finished after fifteen.
The slew rate now comes from the driver's own step after the input edge's
kick, and the swing limits from two operating points with the outputs pinned,
which brings the model bench to about a minute a corner.

1.30 Common-mode rejection at 1 MHz under its budget
----------------------------------------------------

A reading of the finished design against the architecture's swing budget
found the output common mode 19.96 dB under the supply ripple at 1 MHz at
ss_cold (psrr bench, psrr_cm_1mhz_db, extracted core, no mismatch) and 19.66
to 20.10 dB over its 30 mismatch samples, against the 20 dB that the budget
counts on. The documents had rounded the figure to 20.0 dB. At ss_cold the
sinks' bias node vbn, fed by 80 uA, still lagged the PMOS sources at 1 MHz.
The vbn branch now carries 120 uA (twelve bias units), which gives 20.88 dB at
ss_cold without mismatch and 20.5 to 26.4 dB over the 30 samples of every
corner, for 73 uW more (power 0.887 mW at tt). In the whole sign-off run the
swing rows moved by 0.2 mV at most: 1.1490 V high at ss_hot and 0.4524 V low at
ff_cold.

1.31 Power-down pull too short for its drawn vias
-------------------------------------------------

The first drawn power-down pull on vcmc in cmfb, an nfet of 1/0.15, failed
Magic's and KLayout's met1 and met2 spacing and met1 area rules (signoff run of
signoff/cmfb.toml, drc). At 0.15 um the finger pitch is 0.44 um, so the vias
that the layout script lands on the source and drain strips sit 0.12 um apart.
The pull is now 1/0.5, which gives a 0.79 um pitch and passes both decks and
LVS.

1.32 Model operating point failed
---------------------------------

The model bench's model step and sine runs printed "Transient op started" at tt,
and their summing nodes started near 0.2 V against 0.8 V. The model's pole,
doublet and second-pole nodes rested near 0 V, where ngspice's convergence test
is vntol alone (0.1 uV), and the Tohm pseudo-resistor network around them could
not be solved that finely. The transistor runs converge, because the OTA's own
high-impedance nodes rest near 0.8 V. The model's internal states are now held
about a 1 V reference inside the model, and every model deck reaches a true
operating point. At tt the model's settling moved from 266.0 to 264.5 ns and its
THD from -84.1 to -84.0 dBc; at ss_hot neither run had fallen back, and both
figures stayed at 312.6 ns and -75.9 dBc (model bench, model against the
extracted core, before and after).

1.33 Wake of 19.2 us without an assist
--------------------------------------

power_down read 19.2 us at ss_cold against the own row's 20 us (tt 17.7 us,
ff_hot 16.4 us). vbp took 6.7 us to fall from vdd on the 10 uA reference alone,
then the timer took 12.5 us. A wake assist now sinks about 100 uA from vbp
until a detector pfet on vbp, half a bias unit, carries a tenth of a unit's
current, and lets go 100 to 175 mV above vbp's final value, so vbp never
undershoots. vbp forms in about 2.3 us and the wake reads 15.0 us at ss_cold.
The detector's 0.5 uA sink runs only while pup is high, because a sink left on
at rest would hold the detector in triode below the Vds/Vdsat row.

1.34 Crowbar current in power-down at 1.98 V
--------------------------------------------

power_down read 0.398 uA with pd high at ff_hot. pd comes from 1.8 V logic, so
under a 1.98 V supply the pd inverter's minimum-length pfet saw 0.18 V of gate
drive and passed 0.35 uA, and the off minimum-length pfet of the timer's second
inverter leaked another 37 nA. Both are now 0.5 um long, and the operating point
with pd high draws 1.0 nA at ff_hot. The power_down figure, a 4 us average of
the transient 12 us after pd rises, reads 17 nA there, because nodes left
floating by the pd edge (the load cascode sources, the vbn branch and the trim
integrator) are still settling.

1.35 Bank gate at 199 ohm
-------------------------

A 90 um pair of nfet_01v8_lvt and pfet_01v8_lvt measured 198.6 ohm at 0.9 V at
ss_cold in a device deck, against 200 ohm. The peak sits where neither device
is strongly on. The gates are now 100 um of 10 fingers, which read 176.8 ohm at
ss_cold (tgate bench).

1.36 Operating point of the gate bench
--------------------------------------

The first tgate bench, at reltol 1e-6 and again at 1e-5, lost its operating
point at tt and fell back to a transient one, because the feedback network's
Tohm stacks then set the summing nodes alone. The bench now holds the reset on,
so its paths set the summing nodes, and uses the step bench's tolerances; it
converges at every corner and agrees with the 1e-5 run to five digits.

1.37 Code names read as numbers
-------------------------------

The first step_gain run printed gain_1_vv for code 01 and then failed, because
ngspice read a code written 01 as the number 1. The name is now built from the
two bits as a string, and a test checks every printed name.

1.38 Common-mode trim out of range at the process skews
-------------------------------------------------------

With fc_ota and cmfb extracted, the op bench at fs, 85 C, 1.98 V put the trim's
steering device xmja at Vds 0.098 V, Vds/Vdsat 0.47, and the output common mode
over 30 samples missed its own row of 0.797 to 0.803 V at sf and fs at both
temperature ends (0.7965 V at sf, -20 C; 0.8065 V at fs, -20 C) and at ss,
-20 C, 1.98 V (0.8033 V). Schematic operating points and mismatch runs of cmfb
at sf and fs found four causes. The trim's 20 uA tail was used up at fs: xmja
carried 19.2 to 20.6 uA and fell into triode. The 0.35 um lift resistors
mismatched by 0.31% each, 0.63 mV of the 0.91 mV sigma at tt. The integrator's
input error follows the steering pair's imbalance, because its gain is only
about 150: on the extracted core at sf, -20 C the pair sat 88 mV off balance
and sf stood 0.58 mV under sr, and at fs, 85 C it sat 42 mV the other way and sf
stood 0.37 mV over. And the lift copy that xmkr returns from vcmref misses by
12 to 33 nA, which the bench's 10 kohm source turns into 0.1 to 0.3 mV.

The repair, in netlist/cmfb.spice and layout/cmfb.tcl:

1. The steering pair's well sits on vdd, so the body effect lifts jt where the
   pair's gates sit lowest, and xmja stays saturated at fs, 85 C.
2. The lift resistors are 1.41 um strips, a quarter of the 0.35 um strip's
   mismatch; the sense and replica resistors keep one width, since the poly's
   width bias would shift their ratio between widths.
3. xmkd and xmkr are 5 um wide, which centres the output common mode
   between sf and fs. The integrator pair was doubled to 2560 um2 here at
   first, and went back to 1280 um2 (1.40).
4. The trim tail is six bias units, 60 uA, and a fixed 14 uA sink, xmsk, takes
   current off the vcmc diode, so the pair sits within about 40 mV of balance
   at both skews and the integrator's input error stays under 0.3 mV.

Three tries were dropped on the way: the integrator pair as a regular pfet
(mean common mode 1.19 mV low at sf, -20 C, worse), doubled lift currents into
half the resistance (no gain in sigma, and the centre moved), and pfets longer
than 20 um, which leave the kit's model range. A sensitivity run of the
schematic at sf, -20 C (1 mV on each gate in turn, 0.1% on each resistor,
weighted by the kit's mismatch coefficients) put the remaining sigma at
0.77 mV, of which the lift sources xmgp, xmgn and xmgr give 0.51 mV and the
integrator pair and mirror 0.44 mV; both are near the kit's longest devices
already.

With these changes and the 2560 um2 pair, op at sf, -20 C read 0.7981 to
0.8018 V and at fs, 85 C 0.7991 to 0.8024 V (extracted core, 30 samples,
3 sigma). The pair then went back to 1280 um2 (1.40); section 3 gives the
crossings of the final circuit.

1.39 Settling cost of the wide lift resistors
---------------------------------------------

With the 1.41 um lift resistors, the step bench's settling at tt rose from
266.4 to 307.0 ns (extracted core), and on the schematic from 187.8 to
212.8 ns. Swapping the parts one at a time on the schematic placed all of it in
the resistors' poly-to-substrate capacitance, seventeen times that of the
0.35 um strips, which hangs on gp and gn and reaches the outputs through xcgp
and xcgn. The wide strips were kept, since the settling row keeps 193 ns of
margin at tt and the common-mode row at the skews has less than 1 mV.

1.40 Common-mode ring after a wake, and a trim late through the reset
---------------------------------------------------------------------

The first whole sign-off after 1.38 failed five rows whose readiness test never
passed: wake at four corners, startup at ss_cold, startup_mismatch on two of
five samples and reset at ff_cold. At tt, after pd fell, the output common mode
rang between 0.15 and 1.65 V with a period of 5.8 us (power_down bench,
extracted core). A loop-gain run of the slow path, broken at xmja's gate by
1 GH and 1 F on the op bench's circuit, read 191 kHz and 10 degrees at tt: the
doubled steering tail had doubled the slow loop's gain, and the doubled
integrator pair had doubled the lag of its 0.5 Mohm on sf. At ss_cold start-up
a second fault showed: the pair's 5120 um2 of gate-to-body capacitance on its
tail node took 10 us to lift from the 0.25 uA tail, so the trim sat at its end
through the reset pulse and the summing nodes were stored 61 mV under the final
common mode.

Four repairs were tried on the extracted netlist at one corner each (step at
tt, power_down at ss_cold, startup at ss_cold, stb_cm at tt and the slow loop
at ff_cold). A slower integrator alone (8 pF and a tail of two thirds) gave 61
to 69 degrees but a wake of 18.5 us at ss_cold. A separate pair of averaging
resistors for the integrator, with the pair's well on vdd, gave a wake of
15.0 us and a start-up of 7.2 us, but the fast loop lost its 0.5 Mohm load and
6 degrees, and the well on vdd let the supply ripple into sf: the step ended
4 mV low and the lowest output read 0.4480 V at tt. The repair kept is the
1280 um2 pair with its well on it, 0.25 Mohm from sc to sf and a 5 pF
integrator. On the drawn and extracted block its slow loop reads 172 kHz and
63.5 degrees at ff_cold (loop-gain probe of the op deck), and the whole
sign-off run that followed met every row: common-mode loop 66.8 degrees
(ff_cold), wake 15.1 us and start-up 13.9 us (ss_cold), settling 395 ns and
lowest output 0.4523 V (step, ss_hot and ff_cold). The smaller pair costs the
common mode over mismatch at the skews (section 3 and open problem 1).

1.41 Trim tail leakage in power-down
------------------------------------

With the trim tail at six bias units, power_down read 0.209 uA with pd high
at ff_hot, against 17 nA before the trim repair (last whole sign-off run). A
transient held in power-down to 120 us read 0.212, 0.201 and 0.198 uA over
three late windows at ff_hot, with jt at 0.36 V: the current is the off
leakage of the 240 um tail xmjt at 1.98 V and 85 C into the steering pair, not
a node still settling. The row's limit is 1 uA, so no change was made; a pull of
jt to vdd in power-down would remove it and needs a pd complement in cmfb.

1.42 Model bench outside the kit's compatibility mode
----------------------------------------------------

The model bench wrote its own .spiceinit into each run folder. That file
shadowed the one signoff gives its runs, so every transistor and model deck of
the bench ran without ngbehavior=hsa ("No compatibility mode selected" in the
logs of the last whole sign-off run) and took 10 s to read the kit instead of
1.5 s. fit.py now leaves signoff's initialisation in force and fails a deck
whose log lacks the mode. With the mode, the settling error read 3.89% against
3.90% and the model's settling 337.0 ns against 336.8 ns (model, ss_cold,
extracted core).

1.43 A sign-off run of 29 min
-----------------------------

The last whole `.ci/run` took 29 min on 8 cores, against 15 min. Summed from its
run folders, the psrr bench's 150 runs took 3000 s, the model bench 1280 s,
startup_slow 810 s and step_gain 690 s, and each planted fault ran on two cores
while the others stood idle. Four causes were found, each read from a run of
one deck at one corner:

* Every operating point of the driver failed its direct solve and took
  ngspice's gmin stepping, about 3 s a solve, and the psrr deck solved three
  times a run. benches/nodesets.spice now gives guesses for the outputs,
  summing nodes and bias lines, included by op, offset, noise, power, psrr,
  step and step_gain; psrr's supply and 1 MHz figures share one AC analysis.
  A psrr run took 1.8 s against 10.3 s (tt, sample 1). Over 90 psrr samples at
  tt, ss_cold and ff_hot the figure moved by 0.08 dB at most, the worst by
  0.006 dB; the common mode over 30 samples at tt by 1.4 uV at 3 sigma; the
  offset at 3 sigma from 3.734 to 3.723 mV; the summing-node deviation by
  0.15 mV and the fold ratio by 0.005 at ff_cold. These moves are of the size
  that the operating point's own tolerances give: at tt the summing-node
  deviation read 35 to 236 uV with and without guesses and with the step
  bench's tolerances.
* The 1 MHz supply ripple set 156 000 time points in the model's 5 ms sine
  run, 113 s at ss_cold. The specification's THD row carries no ripple and
  its tones fall on no harmonic bin; without it the run takes 11 s and the
  THD read -85.1808 dBc against -85.1803 dBc (model, ss_cold).
* startup_slow stepped at 100 ns through the whole 1 ms ramp, 102 s at
  ss_cold. The ramp now runs with steps up to 1 us, and a triangle on a node of
  its own puts a breakpoint every 100 ns from the fall of rst. The run takes
  18 s, and the ready time read 13.64 us against 13.42 us at ss_cold and
  12.64 us against 12.42 us at tt.
* signoff splits a configuration's cores evenly among its planted faults, so
  with 8 cores each of the three faults ran two corners at a time and the
  model bench under bias_unit_width ran for 10 min. `make signoff` now runs
  doofold with 15 jobs, so that each fault runs its five corners at once, and
  runs the three configurations side by side.

pytest ran the step_gain deck around one test double three times, 19 s each;
the three tests now read one run. The next `.ci/run` on a clean clone (commit
73f3f2d) took 11 min 23 s on 8 cores: doofold's rows 454 s, its three faults
178 s with each fault's five corners at once, and pytest 24 s, with every
configuration in SIGNOFF PASS.

1.44 Summing nodes sag and gain shot noise through their n-wells
----------------------------------------------------------------

The first pseudo-resistor device and the first reset switch of each side have
their bodies on the summing node, so they share one n-well on it, drawn at the
rules' minimum: 3.779 um2 and 10.12 um of perimeter (layout/feedback.tcl).
With the kit's n-well diode element on each summing node, with ngspice's gmin
across it taken out by -1 Tohm, the op bench read 113 mV from each summing node
to the output common mode at ff_hot, against the 50 mV row; at 85 C the well
leaks 0.14 pA (0.12 pA of it through its perimeter), which the five-pair stack
passes only with 0.11 V across it. The noise bench at tt then read 20.8 uVrms,
because ngspice takes a diode's shot noise from its current with gmin, 0.8 pA
at 0.8 V against 0.001 pA of junction leakage at 27 C. The diode is therefore
netlist/well_diode.spice: the element's leakage law, fitted to runs of it from
0 to 100 C within 0.5%, as a noiseless current, its capacitance at 0.8 V, and a
resistor pair that gives the shot noise of the 85 C leakage (tests/
test_well_diode.py holds it to the element). With it the summing nodes read the
same 113 mV at ff_hot, the offset gain stayed at 0.9996, and the noise bench
read 15.39 uVrms at ff_hot against 13.04 without the wells: the 0.14 pA of shot
noise enters each summing node and leaves through the 0.5 pF feedback
capacitor, a density that rises as 1/f towards the band's 10 Hz edge. At tt
the shot noise is the 85 C one and reads 13.37 uVrms, an overstatement. Four
pairs in the stack (96 mV) and a p+ junction into a vdd well to cancel the
leakage (843 mV, eleven-fold over) were tried and not kept (doc/attempts/).
Both rows stand in signoff/pending. The wells of the stack's inner nodes
would add to the sag in silicon and are in no run yet. An nfet on the summing
node would leak more: the kit's nfet_01v8 passes 0.28 pA at 85 C through each
minimal n+ junction of 0.12 um2 (single-device run, gmin subtracted). With the
well's diode alone set to one device's minimal well, 2.0 um2 and 6 um, the
noise bench read 14.46 uVrms and the op bench 65 mV at ff_hot (runs of the
extracted driver with only the diode changed); a compact square of the drawn
area, 7.8 um of perimeter, read 14.96 uVrms and 90 mV. One device per well,
with the reset acting through the pseudo-resistors' gates, is therefore the
next step for the noise row; the vsum row needs a stack of lower resistance
than the THD row allows.

1.45 Bias generator drawn
-------------------------

The first DRC of layout/bias_gen.tcl found 10 KLayout and 30 Magic errors, one
for each device with a 0.15 um gate: the generator's unwired gate contact
there carries 0.067 um2 of metal1, under the 0.083 um2 minimum. The script
extends that metal1 to 0.087 um2. Vias on strips at the 0.44 um pitch of those
gates are 0.26 um across with their metal stretched only vertically, which
leaves 0.18 um between vias on neighbouring strips, and two port labels that
Magic moved onto vias now sit between them. xnc3's 24 fingers are 6.67 um
wide, 0.05% over its 160 um, because a finger's width must stay on Magic's
5 nm grid. `signoff run signoff/bias_gen.toml` then reached SIGNOFF PASS with
a start-up of 12.4 us at ss_cold. With the drawn block's 1.5 pF of wiring on
the bias lines, the wake after pd reads 16.7 us at ss_cold against 15.1 us on
the schematic (power_down bench, last whole sign-off runs), inside its 20 us.

1.46 Feedback network drawn
---------------------------

Seven faults were met and fixed while drawing layout/feedback.tcl. A metal1
join from an L = 1 um gate pad to its drain strip stopped at the strip's near
edge and left a width sliver; it now runs to the far edge. Short metal4 bars
tying the side dummies to the column shields left notches under the
large-metal spacing rule; the whole gap is filled. With 0.42 um fingers the
inverter's source and drain bars hit the gate-pad vias; fingers under 1 um take
their bars at the diffusion centre. A 480 um poly snake extracted at 486.6 um,
1.4% over LVS's tolerance, since Magic extracts about 3.5 um less than the
strips' sum of a six-strip snake; strips of 20.58 um give 120 um. Dropping a
full-length metal3 shield under a summing-node trunk cut the vss line, and one
set of shields and dummies lost its tie to vss until a tie under the trunk
returned it. A moved switch left the pupb line short of its gate pad; each
group now runs its line to its farthest pad. A tap butted against the summing
node's source failed the tap width, gate spacing and contact spacing rules and
now sits 0.27 um from both diffusions. A shield along the whole summing-node
run cost 8 fF on each node, so vss metal3 lies only where bottom-plate wires
cross it. The extracted array gives 0.06% more gain than the schematic at every
corner (Magic counts about 22.5 fF of top plate over bottom plate beside every
unit, nearly equal for all), so the feedback unit keeps its size.

1.47 Well diode law that stalled operating points
-------------------------------------------------

The first form of netlist/well_diode.spice carried the diode's exponential into
forward bias unbounded. In the whole sign-off run of commit fc91541, stb_cm
and stb_dm at ss_cold found no crossover and psrr read 11.4 dB in one sample at
ss_cold, because gmin stepping took a floating summing node below vss and the
exponential overflowed, leaving a false operating point. The law now grows
linearly past 20 thermal voltages of forward bias; stb_cm at ss_cold then read
69.58 degrees, as without the diodes, and tests/test_well_diode.py holds both
branches.

1.48 Planted faults that no longer reached the run
--------------------------------------------------

In the same run the three faults of signoff/doofold.toml were not caught:
feedback_polarity and bank_bit_swap patched netlist/feedback.spice, which the
run no longer simulates once the block is extracted, and bias_unit_width
patched netlist/bias_gen.spice without redrawing it. The first two are now
slips in the top level's wiring, which is not drawn; the third patches the
schematic and the floorplan of layout/bias_gen.tcl together, since that
script stops a drawing whose finger count differs from the schematic's, and
the fault redraws the block. All three were caught in the next runs.

2. Open problems
================

Every part of the plan's revision 4 is built and all four blocks are drawn.
Every row of signoff/ is met at the five corners except the two of item 3,
which the n-well diodes of the summing nodes break at 85 C. These remain open:

1. The output common mode over 30 mismatch samples misses its own row at one
   process skew in `make crossings` (section 3): with the 1280 um2 integrator
   pair the sigma there is 0.82 to 0.86 mV. Three attempts are recorded in
   doc/attempts/, and the row stands in signoff/pending. A 2560 um2 pair with
   its well on vdd and a matched 0.25 Mohm on the replica side gave a start-up
   of 9.3 us and a wake of 15.0 us at ss_cold, but a lowest step output of
   0.4504 V at tt (probe runs of the extracted netlist), too close to the
   swing row to take without a run at every corner.
2. After a fast supply ramp without rst, the summing nodes are stored up to
   41 mV under the output common mode at ss_cold (datasheet, section 7),
   because the trim is still settling when the reset ends.
3. With the n-well diodes of the summing nodes in the run (1.44), each summing
   node sits 113 mV under the output common mode at ff_hot against the own
   50 mV row, and the input noise reads 15.39 uVrms at ff_hot against the
   specification's 15 uVrms. Both rows stand in signoff/pending; the vsum row
   has three recorded attempts, the noise row one. One device per well would
   bring the noise within its row (1.44); no drawable well brings vsum within
   50 mV with the five-pair stack.
4. With all four blocks extracted, `.ci/run` took 13 min 28 s (commit
   e789683) and 14 min 46 s (commits 9abb3ff and bce5133), against 11 min 23 s with two
   blocks drawn: the doofold rows went from 454 s to 607 s. The margin to
   15 min is small.

3. Crossings
============

`make crossings` runs crossings/crossings.toml and
crossings/reference.toml outside CI, with fc_ota and cmfb extracted, bias_gen
and the feedback network from their schematics, and the supply ripple on the
step. The figures below are from its last run, on the circuit of 1.40 and
with the op and step benches as they were before the operating-point guesses
of 1.43; it was not run again after them. With the well diodes of 1.44 in the
run it would miss its vsum row at the 85 C crossings as the sign-off does.

3.1 Range crossings and process skews
-------------------------------------

The op and step benches ran at six crossings of the specification's supply,
temperature and passive ranges and at the sf and fs skews at both temperature
ends, sf with the slow corner's supply and passives and fs with the fast
corner's. The op bench's output common mode ran over 30 mismatch samples at
each. Every row of both benches held at every one of the ten except the common
mode over mismatch at sf, -20 C, which read 0.7969 V against 0.797 V, and the
configuration ended in SIGNOFF OPEN on that pending row. The table gives each
crossing's figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (V/V)
     - Settling (ns)
     - Lowest output (V)
     - Highest output (V)
     - Common mode at rest (V)
     - Common mode, 3 sigma (V)
     - Least Vds/Vdsat
   * - ff, 85 C, 1.62 V
     - 3.9634
     - 300
     - 0.4525
     - 1.1471
     - 0.8000
     - 0.7977 to 0.8021
     - 1.97
   * - ss, -20 C, 1.98 V
     - 3.9676
     - 319
     - 0.4524
     - 1.1485
     - 0.8001
     - 0.7974 to 0.8026
     - 2.12
   * - ss, -20 C, 1.62 V, low passives
     - 3.9659
     - 265
     - 0.4521
     - 1.1476
     - 0.8002
     - 0.7979 to 0.8025
     - 1.92
   * - ss, 85 C, 1.62 V, low passives
     - 3.9647
     - 294
     - 0.4524
     - 1.1473
     - 0.8002
     - 0.7979 to 0.8023
     - 1.94
   * - ff, -20 C, 1.98 V, high passives
     - 3.9666
     - 326
     - 0.4524
     - 1.1483
     - 0.7999
     - 0.7971 to 0.8023
     - 2.13
   * - ff, 85 C, 1.98 V, high passives
     - 3.9653
     - 360
     - 0.4525
     - 1.1476
     - 0.7999
     - 0.7974 to 0.8021
     - 1.97
   * - sf, -20 C, 1.62 V, high passives
     - 3.9670
     - 355
     - 0.4520
     - 1.1484
     - 0.7996
     - 0.7969 to 0.8020
     - 1.74
   * - sf, 85 C, 1.62 V, high passives
     - 3.9659
     - 400
     - 0.4527
     - 1.1486
     - 0.7996
     - 0.7972 to 0.8019
     - 1.97
   * - fs, -20 C, 1.98 V, low passives
     - 3.9653
     - 252
     - 0.4526
     - 1.1480
     - 0.8005
     - 0.7980 to 0.8029
     - 2.03
   * - fs, 85 C, 1.98 V, low passives
     - 3.9638
     - 278
     - 0.4528
     - 1.1473
     - 0.8005
     - 0.7982 to 0.8026
     - 1.88

Over the ten crossings the fold ratio was 1.932 to 1.949 and the summing nodes
sat within 0.33 mV of the output common mode. The slowest settling, 400 ns at
sf, 85 C, is mostly the wide lift resistors' cost (1.39). With the 2560 um2
integrator pair of attempt 1 the same run met the common-mode row at every
crossing, 0.7981 to 0.8025 V; the 1280 um2 pair that the slow loop's repair
(1.40) needs widens the spread to 0.7969 to 0.8029 V, and doc/attempts/ keeps
the three attempts. Before the repairs the row missed at sf and fs at both
temperatures and at ss, -20 C, 1.98 V (1.38).

3.2 Reference moved
-------------------

The step bench ran at ss_cold and ff_hot with the reference at 9 and 11 uA,
10% under and over its 10 uA. Every step row held, and the configuration ended
in SIGNOFF PASS. The table gives the worst figure of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner and reference
   * - Closed-loop gain
     - 3.96 to 4.04 V/V
     - 3.9637 V/V
     - ff_hot, 11 uA
   * - Settling to 0.1%
     - at most 500 ns
     - 360 ns
     - ss_cold, 9 uA
   * - Lowest output during the step
     - at least 0.45 V
     - 0.4523 V
     - ff_hot, 9 uA
   * - Highest output during the step
     - at most 1.15 V
     - 1.1492 V
     - ss_cold, 11 uA

The highest output keeps 0.8 mV to its limit at ss_cold with 11 uA, the
thinnest margin of the run; a reference beyond 11 uA is outside the range over
which the rows were measured.
