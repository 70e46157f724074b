* ------------------------------------------------------------------------------
* cmfb.spice   Follower-sensed continuous-time common-mode loop
* ------------------------------------------------------------------------------

.subckt cmfb vdd vss vop von vcmref vbp vbf vcmc

* gate lift
* Each follower gate sits 0.22 V above its output, set by 1.8 uA through 125 kohm
* and bypassed by a MIM, so the follower on a 0.45 V output keeps its sink in
* saturation. Each lift current is taken back out of the node it enters, so
* neither the OTA nor the vcmref source carries it.
xmgp  gp   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=8   w=32  nf=4  ad=4.64  as=6.96  pd=34.32  ps=51.48   $ 1.8 uA, 256 um2 because its mismatch moves the lift one to one
xmgn  gn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=8   w=32  nf=4  ad=4.64  as=6.96  pd=34.32  ps=51.48   $ same as xmgp
xmgr  gr   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=8   w=32  nf=4  ad=4.64  as=6.96  pd=34.32  ps=51.48   $ same as xmgp
xrgp  gp   vop  vss       sky130_fd_pr__res_high_po   w=0.35 l=134                                             $ 125 kohm, 0.22 V lift
xrgn  gn   von  vss       sky130_fd_pr__res_high_po   w=0.35 l=134                                             $ same as xrgp
xrgr  gr   vcmref vss     sky130_fd_pr__res_high_po   w=0.35 l=134                                             $ same as xrgp
xcgp  gp   vop            sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                              $ 0.25 pF bypass
xcgn  gn   von            sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                              $ same as xcgp
xmhp  vop  vbf  vss  vss  sky130_fd_pr__nfet_01v8     l=8   w=10  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ returns xmgp's current, 80 um2 since its noise lands on the output
xmhn  von  vbf  vss  vss  sky130_fd_pr__nfet_01v8     l=8   w=10  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ same as xmhp
xmgq  dq   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=8   w=32  nf=4  ad=4.64  as=6.96  pd=34.32  ps=51.48   $ copy of xmgr's current
xmkd  dq   dq   vss  vss  sky130_fd_pr__nfet_01v8     l=16  w=2   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ strong inversion puts dq near gr, so xmgq matches xmgr
xmkr  vcmref dq vss  vss  sky130_fd_pr__nfet_01v8     l=16  w=2   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ returns xmgr's current from vcmref

* sense followers
xmfp  vdd  gp   sp   sp   sky130_fd_pr__nfet_01v8_lvt l=0.5 w=60  nf=6  ad=8.7   as=11.6  pd=61.74  ps=82.32   $ 10 uA in weak inversion for the least Vgs
xmfn  vdd  gn   sn   sn   sky130_fd_pr__nfet_01v8_lvt l=0.5 w=60  nf=6  ad=8.7   as=11.6  pd=61.74  ps=82.32   $ same as xmfp
xmbp  sp   vbf  vss  vss  sky130_fd_pr__nfet_01v8     l=2   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ one bias unit, 10 uA
xmbn  sn   vbf  vss  vss  sky130_fd_pr__nfet_01v8     l=2   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ same as xmbp

* averaging
xrap  sp   sc   vss       sky130_fd_pr__res_high_po   w=0.35 l=215                                             $ 200 kohm keeps follower current within 10%
xran  sn   sc   vss       sky130_fd_pr__res_high_po   w=0.35 l=215                                             $ same as xrap
xcap  sp   sc             sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                              $ 0.25 pF carries the average past the error amplifier's gate pole
xcan  sn   sc             sky130_fd_pr__cap_mim_m3_1  w=11   l=11                                              $ same as xcap

* reference replica
xmfr  vdd  gr   sr   sr   sky130_fd_pr__nfet_01v8_lvt l=0.5 w=60  nf=6  ad=8.7   as=11.6  pd=61.74  ps=82.32   $ matches xmfp
xmbr  sr   vbf  vss  vss  sky130_fd_pr__nfet_01v8     l=2   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ matches xmbp

* error amplifier
xmet  ea   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=160 nf=16 ad=23.2  as=26.1  pd=164.64 ps=185.22  $ 4 bias units, 40 uA
xmes  da   sc   ea   ea   sky130_fd_pr__pfet_01v8_lvt l=1   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9   $ lvt for headroom at ss_cold
xmer  vcmc sr   ea   ea   sky130_fd_pr__pfet_01v8_lvt l=1   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9   $ same as xmes
xmda  da   da   vss  vss  sky130_fd_pr__nfet_01v8     l=4   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9   $ balances xmdc
xmdc  vcmc vcmc vss  vss  sky130_fd_pr__nfet_01v8     l=4   w=120 nf=12 ad=17.4  as=20.3  pd=123.48 ps=144.06  $ 30 uA, 3 times the OTA's controlled sinks, wide to keep xmer's drain low

* integrating trim
* A slow second path integrates the same error on xcti and steers up to
* 20 uA into the vcmc diode. It removes the static common-mode error that the
* fast path leaves; its 0.25 uA tail and 2 pF keep it far slower than the
* fast path. The steering pair compares vi with dm, so the integrator rests
* with its mirror balanced.
xmit  it   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=1   nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ a fortieth of a bias unit, 0.25 uA, for low gm
xmi1  vi   sc   it   it   sky130_fd_pr__pfet_01v8_lvt l=4   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ 80 um2 for matching, its offset moves the common mode
xmi2  dm   sr   it   it   sky130_fd_pr__pfet_01v8_lvt l=4   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ same as xmi1
xmm2  dm   dm   vss  vss  sky130_fd_pr__nfet_01v8     l=10  w=8   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ mirror diode, 80 um2 for matching, weak inversion keeps dm low
xmm1  vi   dm   vss  vss  sky130_fd_pr__nfet_01v8     l=10  w=8   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ same as xmm2
xcti  vi   vss            sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5                                            $ 2 pF integrator
xmjt  jt   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=80  nf=8  ad=11.6  as=14.5  pd=82.32  ps=102.9   $ 2 bias units, 20 uA steering range
xmja  vcmc vi   jt   jt   sky130_fd_pr__pfet_01v8_lvt l=1   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ lvt for headroom under gates near 0.65 V
xmjb  vss  dm   jt   jt   sky130_fd_pr__pfet_01v8_lvt l=1   w=20  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16   $ same as xmja

.ends cmfb
