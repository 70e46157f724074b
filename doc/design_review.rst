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
three cases. The plan was fixed after the first review. The results below come
from the whole sign-off run on the schematic netlists at the five corners.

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
     - step.gain_vv is signed; rows function_tt and function met (3.980 V/V
       worst, ff_hot). The planted fault feedback_polarity is caught.
   * - 2
     - Tail headroom at ss_cold
     - A pfet_01v8_lvt pair at W/L 200 leaves the tail 0.05 to 0.14 V
     - serious
     - Input pair 400/0.5 in weak inversion, well on source
     - op at every corner: least Vds/Vdsat 1.61 (ff_hot)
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
     - ol_gain.gain_swing_db: 63.5 dB at ss_cold, 51.3 dB at ss_hot and
       52.1 dB at ff_hot, under the 57 dB aim at the hot corners; the
       function and swing rows are met at every corner
   * - 5
     - Sense followers cut off near 0.45 V
     - nfet_01v8_lvt drops 0.40 to 0.55 V; the settled common mode errs
     - serious
     - Each follower gate is lifted 0.22 V above its output by a current
       through a res_high_po resistor bypassed by a MIM, and the replica
       the same way
     - step.vocm_end_v 0.7996 to 0.8005 V over the corners; swing_low met,
       0.4508 V worst at ff_cold
   * - 6
     - Common-mode sag from unequal slew
     - Ratio 1.6 gives +30 and -50 uA
     - serious
     - Ratio near 1.9, common-mode loop as fast as the differential one
     - Ratio 1.93 to 1.94 (47.5 uA loads); the common-mode crossover stays
       at 2.0 MHz against 7.6 MHz differential at tt. step.vocm_min_v
       0.787 V worst (ff_cold); swing_high met, 1.1498 V worst at ff_cold
   * - 7
     - Edge feed-through through Cf
     - The 1 ns edge kicks each output about 23 mV the wrong way
     - serious
     - 0.34 pF feed-forward MIM from each input to its own output
     - Built; swing rows met at every corner, with under 1 mV of margin
   * - 8
     - Loop benches on hidden nets
     - Probes need sump, sumn and vcmc
     - serious
     - stb_dm, stb_cm and ol_gain build the driver from its blocks
     - Run at every corner: pm_dm 86.6 deg, pm_cm 61.6 deg worst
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
     - stb_cm and noise at every corner: 61.6 deg, 12.9 uVrms worst
   * - 11
     - Noise budget incomplete
     - Sink thermal noise left out
     - minor
     - Budget revised; fixed sinks of 3150 um2 at L 6
     - noise at every corner: 12.9 uVrms at ff_hot
   * - 12
     - Start-up leaves the summing nodes low
     - Summing nodes relax over seconds
     - serious
     - Reset switches on a power-up pulse from bias_gen
     - startup at every corner: 6.43 us worst, summing nodes included
   * - 13
     - Pseudo-resistor current too high for THD
     - 5 pA at 0.35 V
     - minor
     - Five back-to-back pfet_01v8_hvt pairs, 0.26 pA at ff_hot
     - Runs of the stack alone at every corner: 0.26 pA at 0.35 V at ff_hot;
       the THD row waits for the model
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
     - psrr over 30 samples at every corner: 79.7 dB worst, ss_cold
   * - 17
     - CI time
     - 180 mismatch runs
     - minor
     - Estimate corrected
     - The whole sign-off run takes about 30 s on 8 cores here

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
     - Own row startup_mismatch, 5 samples at tt: 6.28 us worst
   * - 2
     - Late input common mode
     - Inputs rising 50 us after VDD lift the summing nodes to 1.33 V and
       cut the pair off for seconds
     - serious
     - Not built: a reset input that also asserts pup changes the top-level
       ports and needs its own review. The required order is stated in the
       README.
     - Pending item reset-input
   * - 3
     - Clamp junction shifts the summing nodes
     - An NMOS clamp junction draws more than the pseudo-resistor passes
     - serious
     - The switch on each summing node is a pfet_01v8_lvt with its n-well
       on vcmref, so its junction sees no voltage
     - Own row vsum, op at every corner: 0.40 mV worst, ff_hot
