========================
Doofold design review
========================

1. Scope
========

The plan of the driver was reviewed before any design work by reviewers who
had no part in it and were given only the specification and the plan. They
worked concrete cases through it by hand and recomputed its budgets; threshold
claims were checked with single-device operating points of the kit's models.
A second reading of the plan and the specification, with no simulation, added
three cases. The plan was fixed after the first review. The first cut was then
read again as a designer would and run outside CI (section 4), and revision 3
of the plan had its own review (section 5). The finished design was read
once more against the budgets and the last run's report (section 6). The
drawn driver was then run at the process skews and with the reference moved,
and the plan's revision 4, which adds power-down and a gain code, had its own
review (section 7). The results below come from the last whole sign-off run at
the five corners, with all four blocks extracted from their layouts and the
n-well diodes of the summing nodes in the run, unless a row names another run.

2. Findings of the first review
===============================

The table gives each finding with its failing case, its severity, the fix and
the test or run that covers it, with the result where one exists.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Feedback polarity
     - The drawing gave outp = -4 inp; the text as written latched
     - serious
     - One net table: inp charges sump, sump feeds the OTA's vin, Cf closes
       from outn
     - step.gain_vv is signed; rows function_tt and function met (3.964 V/V
       worst, ff_hot). The planted fault feedback_polarity is caught.
   * - 2
     - Tail headroom at ss_cold
     - A pfet_01v8_lvt pair at W/L 200 leaves the tail 0.05 to 0.14 V
     - serious
     - Input pair 400/0.5 in weak inversion, well on source
     - op at every corner: least Vds/Vdsat 1.67 (ff_hot)
   * - 3
     - PMOS cascode gate near ground
     - vbpc near 0.1 V at ss_cold
     - serious
     - Wells on sources, load at 0.23 to 0.29 V
     - op at every corner, least Vds/Vdsat met; vbpc 0.24 V at ss_cold in
       a run of the bias block alone
   * - 4
     - Gain collapse at the swing extremes
     - PMOS cascode keeps 0.15 V at 1.15 V out
     - serious
     - Load and sink near 0.25 V, cascodes near 0.25 V at the extremes
     - ol_gain.gain_swing_db: 62.2 dB (ss_hot) to 65.2 dB (ss_cold) after
       the vbnc diode was widened (design notes, 1.22); the function and swing
       rows are met at every corner
   * - 5
     - Sense followers cut off near 0.45 V
     - nfet_01v8_lvt drops 0.40 to 0.55 V; the settled common mode errs
     - serious
     - Each follower gate is lifted 0.22 V above its output by a current
       through a res_high_po resistor bypassed by a MIM, and the replica
       the same way
     - step.vocm_end_v 0.7993 to 0.8000 V over the corners; swing_low met,
       0.4523 V worst at ff_cold
   * - 6
     - Common-mode sag from unequal slew
     - Ratio 1.6 gives +30 and -50 uA
     - serious
     - Ratio near 1.9, common-mode loop as fast as the differential one
     - Ratio 1.931 to 1.947 (47.5 uA loads). step.vocm_min_v 0.7865 V
       worst (ff_cold); swing_high met, 1.1487 V worst at ss_hot
   * - 7
     - Edge feed-through through Cf
     - The 1 ns edge kicks each output about 23 mV the wrong way
     - serious
     - 0.34 pF feed-forward MIM from each input to its own output
     - Built; swing rows met at every corner with 1.3 mV or more
   * - 8
     - Loop benches on hidden nets
     - Probes need sump, sumn and vcmc
     - serious
     - stb_dm, stb_cm and ol_gain build the driver from its blocks
     - Run at every corner: pm_dm 85.1 deg, pm_cm 66.8 deg worst
   * - 9
     - Vds/Vdsat over idle devices
     - Pseudo-resistors and switches rest at Vds near 0
     - serious
     - Only devices carrying 0.1 uA or more count; the excluded ones are
       printed by name
     - tests/test_op_audit.py, with an idle device in its cases
   * - 10
     - vcmc pole against sink noise
     - Large controlled sinks put a slow pole on vcmc
     - serious
     - Controlled share of 10 uA at L 4 driven by a 30 uA diode
     - stb_cm and noise at every corner: 66.8 deg, 13.0 uVrms worst
   * - 11
     - Noise budget incomplete
     - Sink thermal noise left out
     - minor
     - Budget revised; fixed sinks of 3150 um2 at L 6
     - noise at every corner: 13.0 uVrms at ff_hot
   * - 12
     - Start-up leaves the summing nodes low
     - Summing nodes relax over seconds
     - serious
     - Reset switches on a power-up pulse from bias_gen
     - startup at every corner: 13.9 us worst, summing nodes included
   * - 13
     - Pseudo-resistor current too high for THD
     - 5 pA at 0.35 V
     - minor
     - Five back-to-back pfet_01v8_hvt pairs, 0.26 pA at ff_hot
     - Runs of the stack alone at every corner: 0.26 pA at 0.35 V at ff_hot;
       the reset paths add 0.09 pA. THD stretch row on the model: -75.6 dBc
       worst (model bench, ss_hot), met
   * - 14
     - Settling below the simulator's tolerance
     - Default reltol 1e-3
     - minor
     - reltol 1e-4 and a 1 ns largest step in the step bench
     - benches/step.sp, read
   * - 15
     - Step bench start
     - A PWL starting at -0.175 V
     - minor
     - Input at 0, then -0.175 V at 0.2 us, then +0.175 V at 1.2 us
     - benches/step.sp, read
   * - 16
     - Supply-rejection arithmetic
     - -20 dB times -40 dB is 72 dB
     - minor
     - Text corrected, 60 dB aim kept
     - psrr over 30 samples at every corner: 60.8 dB worst, ff_cold
   * - 17
     - CI time
     - 180 mismatch runs
     - minor
     - Estimate corrected
     - .ci/run from a clean clone, with the three sign-offs and their planted
       faults, took 7 min 5 s on 8 cores here

One claim was not taken: the offset row runs its 30 samples at the typical
corner only, since a row with samples and no corners runs there.

3. Cases of the second reading
==============================

The table gives the three cases, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 30 30

   * - #
     - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, result
   * - 1
     - Reset leaves the OTA open-loop
     - Clamps to vcmref store the OTA offset on Cf as a saturated output
     - serious
     - The reset joins each summing node to its own opposite output through
       two series switches, whose middle node returns to vcmref afterwards.
       The switches are weak, so the reset loop stays stable.
     - Superseded by finding 25: the reset path now joins each summing node
       to its output through 0.44 Mohm. Own row startup_mismatch, 5 samples
       at tt: 13.9 us worst
   * - 2
     - Late input common mode
     - Inputs rising 50 us after VDD lift the summing nodes to 1.33 V and
       cut the pair off for seconds
     - serious
     - The rst input of revision 3 (finding 22), with the order of release
       in the README's port table
     - Own row reset at every corner: 13.5 us worst, ss_cold
   * - 3
     - Clamp junction shifts the summing nodes
     - An NMOS clamp junction draws more than the pseudo-resistor passes
     - serious
     - The switch on each summing node is a pfet_01v8_lvt with its n-well
       on vcmref, so its junction sees no voltage. Superseded by finding 24,
       which showed that junction's conductance magnifying the offset
     - Own row vsum, op at every corner: 0.29 mV worst, ss_cold

4. Review of the first cut
==========================

The first cut met every binding row but the model's on the schematic. It was
then read as a designer would and run outside CI. The table gives what failed,
the fix, and the test or run that covers it, with its result.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 18
     - Swing rows fail under ordinary mismatch
     - Step at tt with 10 mismatch samples left 0.45 to 1.15 V in every
       sample; common-mode offset 2.8 mV sigma
     - serious
     - Swing rows held at the nominal devices, as the locked rows run
       them. Larger lift sources, followers and trim pair and a replica
       of two follower and four lift units bring the common-mode offset
       from 2.47 to 0.88 mV sigma (design notes, 1.19)
     - Own row vocm_mismatch, op over 30 samples at tt: 0.7976 to 0.8029
       V at 3 sigma, met. make mismatch: the outputs span 0.4492 to
       1.1501 V over 30 samples at tt, in the datasheet, section 6
   * - 19
     - The step bench carries no supply ripple
     - Common-mode gain from the supply of -11 to -14 dB at 1 MHz moved
       each output 2 to 3 mV
     - serious
     - 5 mV at 100 kHz and 5 mV at 1 MHz on the supply source throughout
       the step. The vbn branch carries 120 uA, so the sinks track the
       PMOS sources at 1 MHz (design notes, 1.16 and 1.30)
     - Step rows met at every corner with the ripple; psrr_cm_1mhz_db
       21.4 dB (ss_cold) to 25.0 dB (ff_cold) over 30 mismatch samples a
       corner, against the budget's 20 dB
   * - 20
     - Reset switch well on vcmref breaks the unity DC loop
     - DC gain from an OTA offset to the output of 10.9 at tt; offset
       stretch row -45 mV
     - serious
     - Each reset path lies across its feedback capacitor: back-to-back
       pfet_01v8_lvt pairs with wells on their own sources around 0.44
       Mohm of poly, so no junction runs from a summing node to a fixed
       potential
     - Own row offset_gain, dc_gain at every corner: 0.9992 to 0.9997.
       Offset stretch row 3.72 mV at 3 sigma, met
   * - 21
     - Slow supply ramp ends the reset too early
     - 1 ms ramp: pup fell at 0.87 to 1.13 V and the summing nodes stayed
       0.14 to 0.21 V low
     - serious
     - rst input, last in the port list; bias_gen holds pup while rst is
       high and about 10 us after
     - Own row startup_slow at every corner: 13.6 us worst, ss_cold
   * - 22
     - Late input common mode cuts off the input pair
     - Inputs arriving after the pulse lift the summing nodes by two
       thirds of the move
     - serious
     - rst, and the order of release in the README's port table
     - Own row reset at every corner: 13.5 us worst, ss_cold
   * - 23
     - Swing at a supply crossing
     - ss, -20 C, 1.98 V: greatest output 1.150122 V
     - serious
     - The shared budget: ratio 3.980, gain at the extremes raised,
       common mode under ripple cut
     - make crossings with the drawn blocks: 1.1481 V at that crossing,
       every row met at all six crossings (design notes, section 3)

5. Review of revision 3
=======================

One reviewer who had no part in revision 3 worked the reset scheme, the supply
ramps and the budgets by hand, with single-device operating points of the reset
switch at three corners. The table gives each finding with its fix and result.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 24
     - Every fixed body of the reset switch moves the summing node
     - An nfet body on vss draws 0.81 pA from 0.8 V; a pfet well on vdd
       feeds 0.8 to 1.2 pA
     - serious
     - No device of the reset path has a body on a fixed node; each
       switch's well is on its own source, as in the pseudo-resistor
       stack
     - Own rows vsum (0.29 mV worst) and offset_gain (0.9992 worst) at
       every corner
   * - 25
     - Reset loop phase margin
     - A switch of 1.5 to 50 kohm left the reset loop 28 to 42 degrees
     - serious
     - 0.44 Mohm of res_high_po in each reset path, with the switches at
       10 to 40 kohm
     - Own row pm_reset, stb_dm with rst high at every corner: 81.4 deg
       worst, ff_cold
   * - 26
     - A supply detector window that cannot exist
     - 1.53 V needed at ss_cold against 1.61 V at the bottom of the
       ripple
     - serious
     - No detector; the self-timed pulse serves fast ramps and rst serves
       slow ones
     - Rows startup (13.9 us) and startup_slow (13.6 us) at every corner;
       the step rows carry the ripple
   * - 27
     - A gain set by the ratio alone leaves the gain row exposed
     - A ratio of 3.983 with 60 dB of secant loop gain reads 3.959
     - serious
     - Ratio set to 3.980 from the measured loop gain; OTA gain at the
       extremes raised to 62.2 dB or more
     - Row function at every corner: 3.9638 worst (ff_hot), 3.9634 at the
       ff, 85 C, 1.62 V crossing
   * - 28
     - The shared swing and gain budget did not close
     - Both ripple terms and the spread over corners came to 4.25 mV
       against 3.5 mV
     - serious
     - Spread over corners cut to 0.003 V/V, common mode from ripple cut
       by 10 dB, layout coupling into the trim path removed (design
       notes, 1.26)
     - Swing rows at every corner: 1.3 mV (high, ss_hot) and 2.3 mV (low,
       ff_cold) left; at least 2.0 mV at every crossing

One claim was not taken: a readiness detector built on a replica of the input
pair would have to trip within the 80 mV between 1.53 V and 1.61 V at ss_cold,
so the chip's own power-on reset drives rst instead.

6. Reading of the finished design
=================================

The finished design was read once more against the architecture's budgets and
the last sign-off run's report, figure by figure. The table gives the one
finding with its fix and result.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 29
     - Common-mode rejection at 1 MHz rounded up to its budget
     - psrr_cm_1mhz_db 19.96 dB at ss_cold without mismatch and 19.66 dB
       in the worst of 30 samples, reported as 20.0 dB against the 20 dB
       of the swing budget
     - minor
     - vbn branch raised from 80 to 120 uA (design notes, 1.30)
     - psrr bench at every corner with 30 samples: 21.4 dB worst
       (ss_cold); swing rows met with 1.3 mV or more

7. Review of the drawn driver and of revision 4
===============================================

The driver with fc_ota and cmfb drawn was run outside CI at the sf and fs
skews at both temperature ends, with the reference current moved and with the
model bench's logs read (findings 30 to 32). Revision 4 of the plan, which adds
power-down and the gain code, was then reviewed by one reviewer who had no part
in it, by hand and with single-device operating points (findings 33 to 43).
The table gives each finding with its severity, the fix or the reason for none,
and the test or run that covers it with its result. Results marked CI come from
the last whole sign-off run at the five corners; the crossings and reference
runs are `make crossings`.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 30
     - The common-mode trim runs out of range at the fs skew
     - xmja at Vds/Vdsat 0.47 at fs, 85 C; output common mode over 30
       samples outside 0.797 to 0.803 V at sf and fs at both temperatures
       and at ss, -20 C, 1.98 V
     - serious
     - Steering well on vdd, 60 uA trim tail with a fixed 14 uA sink on
       vcmc, 1.41 um lift resistors, 5 pF integrator (design notes, 1.38
       and 1.40). Partly open: the common mode over mismatch misses at one
       skew; three attempts are recorded and the row is pending
     - Crossings, op with 30 samples at all ten: least Vds/Vdsat 1.74 (sf,
       -20 C), every op and step row met except the common mode over
       mismatch at sf, -20 C, 0.7969 V against 0.797 V (design notes,
       section 3; signoff/pending)
   * - 31
     - Rows depend on an exact reference
     - outp 1.1507 V at ss_cold with the reference at 12 uA
     - serious
     - No change to the circuit: every step row holds at 9 and 11 uA. The
       datasheet states that range as the one over which the rows were
       measured to hold
     - Reference run, step at ss_cold and ff_hot at 9 and 11 uA: every
       row met; highest output 1.1492 V (ss_cold, 11 uA), lowest 0.4523 V
       (ff_hot, 9 uA), settling 360 ns at most
   * - 32
     - The model bench starts from a transient operating point
     - "Transient op started" at tt and ss_hot in the model step and sine
       runs
     - minor
     - Model states held about a 1 V reference inside the model (design
       notes, 1.32)
     - Model bench logs of the last CI run read for the message: not in
       any log at any of the five corners
   * - 33
     - Wake after pd has no margin
     - About 58 pC on vbp from the 10 uA reference: 19.9 us against 20 us at
       ss_cold by hand; 19.2 us measured before the fix
     - serious
     - Wake assist of about 100 uA on vbp, released above vbp's final value
       (design notes, 1.33)
     - Own row wake, power_down at every corner (CI): 16.7 us worst (ss_cold), 13.8 us best (ff_cold)
   * - 34
     - Inter-block wire loads would vanish once all blocks are drawn
     - With every leaf drawn, the top level's nets would carry no wire
     - serious
     - All four blocks are drawn and the top level is not, so
       netlist/wire_loads.spice keeps every net between blocks: no net of it
       lies inside one drawn cell, and no entry was removed. The extracted
       array gives 0.06% more gain than the schematic at every corner, so
       the feedback unit keeps its size (netlist/feedback.spice says so)
     - Last whole sign-off run on the four extracted blocks: function rows
       3.968 (tt) and 3.966 V/V (ff_hot) worst, swing rows 0.4520 V
       (ff_cold) and 1.1488 V (ss_hot) worst, met; feedback configuration
       3.9669 V/V worst (ff_hot)
   * - 35
     - n-well diodes on the summing nodes are in no run
     - About 0.085 pA at 85 C for a 5 um2 well, a third of the stack's
       0.26 pA
     - serious
     - One n-well a side, shared by the first pseudo-resistor device and the
       first reset switch and drawn at the rules' minimum (3.779 um2,
       10.12 um). Its diode is in every run of the driver
       (netlist/well_diodes.spice), as the kit element's leakage law without
       ngspice's gmin, which the element carries in its conductance and its
       shot noise (design notes, 1.44). Four pairs and a compensating p+
       junction were tried and not kept
     - Open. Last whole sign-off run: vsum 113 mV at ss_hot and ff_hot
       against 50 mV, and the well's shot noise takes the noise row to
       15.39 uVrms at ff_hot against 15; dc_gain held (0.9994 worst). Both
       rows stand in signoff/pending. An nfet on the summing node leaks
       more (0.28 pA a minimal n+ junction at 85 C); one device per well
       read 14.46 uVrms and 65 mV at ff_hot with its diode alone
   * - 36
     - Gain code bit order
     - Read in port order, code 01 gives 2 units
     - minor
     - Codes written gain1 gain0; active units n = 1 + (1 - gain0) +
       2 (1 - gain1)
     - step_gain at every corner (CI) and the planted fault bank_bit_swap
       (the gain bits wired to the feedback network the other way round in
       the top level): caught by the code 01 ratio row
   * - 37
     - Gain targets read against the wrong ratio
     - 4, 3, 2 and 1 times the ratio would give 11.9, 7.96 and 3.98
     - minor
     - Each code's gain is n/4 of the gain at code 00 in the same run
     - Own rows gain_ratio_01, _10 and _11 at every corner (CI): 0.74995, 0.49999 and 0.25001 worst (ff_hot)
   * - 38
     - Full-scale step at code 01
     - 0.467 V takes 0.5 mV of the swing margin
     - minor
     - 0.4667 V
     - step_gain bench; own rows swing_low_gain and swing_high_gain (CI):
       0.4520 V lowest (ff_cold), 1.1488 V highest (ss_hot)
   * - 39
     - The bank gates are on at code 00
     - The gates are in series with three of four input units there
     - minor
     - Every bench ties pd, gain0 and gain1 low, each from its own 1.8 V
       source through 1 kohm; the locked rows run with the gates on
     - Every locked row at every corner (CI): met, except the noise row
       at ff_hot once the well diodes of finding 35 are in the run
   * - 40
     - Gate size
     - A 10 um lvt pair measures 1.75 kohm at 0.9 V at ss_cold
     - minor
     - Gates of 100 um nfet_01v8_lvt and pfet_01v8_lvt in 10 fingers
       (design notes, 1.35)
     - Own row tgate at every corner (CI): 178.8 ohm worst (ss_cold)
   * - 41
     - Summing nodes float in power-down
     - With the outputs at 0 V the reset switches have no gate drive
     - minor
     - The wake's reset restores the nodes
     - power_down bench moves the inputs by 0.2 V and back during
       power-down; wake row met at every corner (CI)
   * - 42
     - A pd glitch stores the input as a reset does
     - Any pd pulse starts a full reset
     - minor
     - The stage ahead is idle when pd falls, as for rst
     - Datasheet, section 8
   * - 43
     - The reference may burn 10 uA in power-down
     - With the reference on, the shunt passes 10 uA
     - minor
     - The chip turns the reference off with pd; the datasheet says what
       happens if not
     - Datasheet, section 8; the power_down bench keeps the reference on
       and counts only the vdd current
   * - 44
     - Datasheet said two drawn blocks stay schematic
     - Section 2 listed no layout for bias_gen and feedback
     - minor
     - Section 2's sentence and table name all four layouts
     - Datasheet and README block tables read side by side
