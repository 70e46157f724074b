* ------------------------------------------------------------------------------
* cmfb.spice   Follower-sensed continuous-time common-mode loop
* ------------------------------------------------------------------------------

.subckt cmfb vdd vss vop von vcmref vbp vbf vcmc pd

* gate lift
* Each follower gate sits 0.22 V above its output, set by 1.8 uA through 125 kohm
* and bypassed by a MIM, so the follower on a 0.45 V output keeps its sink in
* saturation. Each lift current is taken back out of the node it enters, so
* neither the OTA nor the vcmref source carries it.
xmgp  gp     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=20     w=80     nf=4  ad=11.6  as=11.6  pd=81.16  ps=81.16  $ 1.8 uA, 1600 um2 because its mismatch moves the lift one to one; four fingers of 20 um for the lift array
xmgn  gn     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=20     w=80     nf=4  ad=11.6  as=11.6  pd=81.16  ps=81.16  $ same as xmgp
xmgr  gr     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=20     w=320    nf=16 ad=46.4  as=46.4  pd=324.64 ps=324.64  $ four units of xmgp into four resistors, for matching; sixteen fingers of 20 um for the lift array
xrgp  gp     vop    vss           sky130_fd_pr__res_high_po   l=538.17 w=1.41                                            $ 125 kohm, 0.22 V lift; 1.41 um wide for a quarter of the 0.35 um strip's mismatch; one snake of 12 strips, l as extracted
xrgn  gn     von    vss           sky130_fd_pr__res_high_po   l=538.17 w=1.41                                            $ same as xrgp
xrgr  gr     vcmref vss           sky130_fd_pr__res_high_po   l=538.17 w=1.41                                            $ same as xrgp
xrgs  gr     vcmref vss           sky130_fd_pr__res_high_po   l=538.17 w=1.41                                            $ same as xrgp, beside xrgr
xrgt  gr     vcmref vss           sky130_fd_pr__res_high_po   l=538.17 w=1.41                                            $ same as xrgp, beside xrgr
xrgu  gr     vcmref vss           sky130_fd_pr__res_high_po   l=538.17 w=1.41                                            $ same as xrgp, beside xrgr
xcgp  gp     vop                  sky130_fd_pr__cap_mim_m3_1  l=11     w=11                                              $ 0.25 pF bypass
xcgn  gn     von                  sky130_fd_pr__cap_mim_m3_1  l=11     w=11                                              $ same as xcgp
xmhp  vop    vbf    vss    vss    sky130_fd_pr__nfet_01v8     l=8      w=10     nf=4  ad=1.45  as=1.45  pd=11.16  ps=11.16  $ returns xmgp's current, 80 um2 since its noise lands on the output; four fingers for a common centroid
xmhn  von    vbf    vss    vss    sky130_fd_pr__nfet_01v8     l=8      w=10     nf=4  ad=1.45  as=1.45  pd=11.16  ps=11.16  $ same as xmhp
xmgq  dq     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=20     w=320    nf=16 ad=46.4  as=46.4  pd=324.64 ps=324.64  $ copy of xmgr's current; sixteen fingers of 20 um for the lift array
xmkd  dq     dq     vss    vss    sky130_fd_pr__nfet_01v8     l=16     w=6      nf=4  ad=0.87  as=1.305 pd=7.16   ps=10.74  $ strong inversion puts dq near gr, so xmgq matches xmgr; 6 um centres the output common mode between sf and fs
xmkr  vcmref dq     vss    vss    sky130_fd_pr__nfet_01v8     l=16     w=6      nf=4  ad=0.87  as=1.305 pd=7.16   ps=10.74  $ returns xmgr's current from vcmref

* sense followers
xmfp  vdd    gp     sp     sp     sky130_fd_pr__nfet_01v8_lvt l=2      w=240    nf=12 ad=34.8  as=40.6  pd=243.48 ps=284.06  $ 10 uA in weak inversion for the least Vgs, 480 um2 for matching; fingers of 20 um to keep the pocket short
xmfn  vdd    gn     sn     sn     sky130_fd_pr__nfet_01v8_lvt l=2      w=240    nf=12 ad=34.8  as=40.6  pd=243.48 ps=284.06  $ same as xmfp
xmbp  sp     vbf    vss    vss    sky130_fd_pr__nfet_01v8     l=4      w=40     nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74  $ one bias unit, 10 uA, 160 um2 for matching
xmbn  sn     vbf    vss    vss    sky130_fd_pr__nfet_01v8     l=4      w=40     nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74  $ same as xmbp

* averaging
xrap  sp     sc     vss           sky130_fd_pr__res_high_po   l=200.11 w=0.35                                            $ 200 kohm keeps follower current within 10%; one snake of 10 strips, l as extracted
xran  sn     sc     vss           sky130_fd_pr__res_high_po   l=200.11 w=0.35                                            $ same as xrap
xcap  sp     sc                   sky130_fd_pr__cap_mim_m3_1  l=11     w=11                                              $ 0.25 pF carries the average past the error amplifier's gate pole
xcan  sn     sc                   sky130_fd_pr__cap_mim_m3_1  l=11     w=11                                              $ same as xcap

* reference replica
* The replica is two follower units, lifted by four lift units into four
* resistors, because its mismatch moves the common mode one to one, twice as
* hard as that of either sense follower.
xmfr  vdd    gr     sr     sr     sky130_fd_pr__nfet_01v8_lvt l=2      w=480    nf=24 ad=69.6  as=75.4  pd=486.96 ps=527.54  $ two units of xmfp at twice the current, same Vgs; fingers of 20 um to keep the pocket short
xmbr  sr     vbf    vss    vss    sky130_fd_pr__nfet_01v8     l=4      w=80     nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ two units of xmbp

* error amplifier
xmet  ea     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=2      w=160    nf=16 ad=23.2  as=26.1  pd=164.64 ps=185.22  $ 4 bias units, 40 uA
xmes  da     sc     ea     ea     sky130_fd_pr__pfet_01v8_lvt l=1      w=80     nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ lvt for headroom at ss_cold
xmer  vcmc   sr     ea     ea     sky130_fd_pr__pfet_01v8_lvt l=1      w=80     nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ same as xmes
xmda  da     da     vss    vss    sky130_fd_pr__nfet_01v8     l=4      w=80     nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9  $ balances xmdc
xmdc  vcmc   vcmc   vss    vss    sky130_fd_pr__nfet_01v8     l=4      w=120    nf=12 ad=17.4  as=20.3  pd=123.48 ps=144.06  $ 30 uA, 3 times the OTA's controlled sinks, wide to keep xmer's drain low

* integrating trim
* A slow second path integrates the same error on xcti and steers up to
* 60 uA into the vcmc diode. It removes the static common-mode error that the
* fast path leaves. Its 0.25 uA tail and 5 pF put its loop near 170 kHz, an
* octave under the fast loop's 1.5 MHz, with 63 degrees at ff_cold; with the
* 60 uA tail, 2 pF left it 10 degrees and the common mode rang at 170 kHz after
* every wake. The steering pair compares vi with dm, so the integrator rests
* with its mirror balanced. The integrator's input error grows with the pair's
* imbalance, so xmsk takes a fixed 14 uA from the vcmc diode and the pair sits
* near balance at both process skews.
* xmi1 reads sc through 0.25 Mohm, because its gate on sc itself put a pole in
* the fast path and took 20 degrees of margin; more resistance lags sf and
* takes the slow loop's margin instead.
* The integrator pair stays at 1280 um2 with its well on it: twice the area
* put twice the gate-to-body charge on it, which the 0.25 uA tail took 10 us
* to lift at power-up, so the trim sat at its end through the reset and the
* summing nodes were stored 60 mV under the common mode.
* The steering pair's well sits on vdd, not jt: the body effect lifts jt most
* where the pair's gates sit lowest (fast PMOS, 85 C), so xmja stays saturated
* there without starving xmjt at 1.62 V.
xmit  it     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=2      w=1      nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58  $ a fortieth of a bias unit, 0.25 uA, for low gm
xrsf  sc     sf     vss           sky130_fd_pr__res_high_po   l=248.67 w=0.35                                            $ 0.25 Mohm keeps xmi1's gate off the fast path's sc; one snake of 12 strips, l as extracted
xmi1  vi     sf     it     it     sky130_fd_pr__pfet_01v8_lvt l=16     w=80     nf=4  ad=11.6  as=11.6  pd=81.16  ps=81.16   $ 1280 um2, because its offset moves the common mode one to one; fingers of 20 um in two rows for a common centroid
xmi2  dm     sr     it     it     sky130_fd_pr__pfet_01v8_lvt l=16     w=80     nf=4  ad=11.6  as=11.6  pd=81.16  ps=81.16   $ same as xmi1
xmm2  dm     dm     vss    vss    sky130_fd_pr__nfet_01v8     l=20     w=16     nf=4  ad=2.32  as=2.32  pd=17.16  ps=17.16  $ mirror diode, 320 um2 for matching, weak inversion keeps dm low; four fingers for a common centroid
xmm1  vi     dm     vss    vss    sky130_fd_pr__nfet_01v8     l=20     w=16     nf=4  ad=2.32  as=2.32  pd=17.16  ps=17.16  $ same as xmm2
xcti  vi     vss                  sky130_fd_pr__cap_mim_m3_1  l=49.8   w=49.8                                            $ 5 pF integrator; drawn as four units of half the side
xmjt  jt     vbp    vdd    vdd    sky130_fd_pr__pfet_01v8     l=2      w=240    nf=24 ad=34.8  as=37.7  pd=246.96 ps=267.54 $ 6 bias units, 60 uA, so the pair steers near balance at sf and fs
xmja  vcmc   vi     jt     vdd    sky130_fd_pr__pfet_01v8_lvt l=1      w=40     nf=4  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ lvt for headroom under gates near 0.65 V; four fingers for a common centroid
xmjb  vss    dm     jt     vdd    sky130_fd_pr__pfet_01v8_lvt l=1      w=40     nf=4  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ same as xmja
xmsk  vcmc   vbf    vss    vss    sky130_fd_pr__nfet_01v8     l=4      w=56     nf=4  ad=8.12  as=12.18 pd=57.16  ps=85.74  $ 14 uA off the vcmc diode puts the trim's centre where sf and fs need it

* power-down pull
xmpd  vcmc   pd     vss    vss    sky130_fd_pr__nfet_01v8     l=0.5    w=1      nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58  $ holds the controlled sinks off; small, and long enough for the drawn strips to take their vias

.ends cmfb
