*-------------------------------------------------------------------
* time_amp.spice   per-edge dual-slope time amplifier
*-------------------------------------------------------------------
.subckt time_amp vdda vssa pd ib_ta vrst tg0 tg1 tg2 tg3 lead lag start_m start_r
+ dis_b ped arm strobe bit cmp_m cmp_r vcm vcr hold

*-------------------------------------------------------------------
* power-down complement
*-------------------------------------------------------------------
XI1   pd pdb                                   vdda vssa ta_inv

*-------------------------------------------------------------------
* bias
*-------------------------------------------------------------------
* start kick, about 40 ns after pd falls, which covers the reference's own start-up
* 10 uA alone would take 250 ns to bring the 3 pF on ib_ta and the 4.5 pF on vbp to their levels;
* every rail is within 0.2 mV of its level 160 ns after pd falls (wake bench at tt).
XI40  pd     kd0                               vdda vssa ta_inv
XRK   kd0    kd1    vssa   sky130_fd_pr__res_high_po W=0.35 L=160                                                 $ 150 kohm
XCK   kd1    vssa   sky130_fd_pr__cap_mim_m3_1 W=14 L=14                                                          $ 0.4 pF
XMK3  kd1    pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=1     L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58     $ rearms the kick at once in pd
XI41  kd1    kd2                               vdda vssa ta_inv
XG40  kd0    kd2    kickn                      vdda vssa ta_nand2
XI42  kickn  kick                              vdda vssa ta_inv
XMK1  ib_ta  kickn  vdda   vdda sky130_fd_pr__pfet_01v8     W=1     L=2    ad=0.29   as=0.29   pd=2.58   ps=2.58     $ about 30 uA while the kick lasts, ib_ta lands near its level
XMK2  vbp    kick   nk2    vssa sky130_fd_pr__nfet_01v8     W=1     L=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58     $ 200 uA through the reference diode
XRK2  nk2    vssa   vssa   sky130_fd_pr__res_high_po W=0.35 L=16                                                  $ 15 kohm, about 60 uA, so vbp ends the kick 35 mV low, not 0.37 V
XM1   ib_ta  ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=11    L=2    ad=3.19   as=3.19   pd=22.58  ps=22.58    $ 10 uA diode, W sets the 0.42 um trim unit to 1 % of the slice
XM2   ib_ta  pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ mirror gates to rail in pd
XM3   vbp    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=44    L=2    ad=12.76  as=12.76  pd=88.58  ps=88.58    $ 40 uA, so vbp settles within the wake count; L=2 tracks the slices
XM4   n4     vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=40    L=2    ad=11.6   as=11.6   pd=80.58  ps=80.58    $ half a charge source
XM4L  vbp    vbl    n4     vdda sky130_fd_pr__pfet_01v8     W=6     L=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58    $ half a leg, so XM4 sees the source's drain voltage
XM7   vbp    pdb    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ sources off in pd

* leg-gate rails, one per source so that one edge's driver never moves the other
* At ss_1v62_m40 the rail sits near vssa, where a leg's VSG alone leaves the source 0.3 V.
XMLX  vblx   vblx   vdda   vdda sky130_fd_pr__pfet_01v8     W=2     L=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58     $ gm/ID 3, a source Vdsat above a leg's VSG
XMLY  vbly   vbly   vdda   vdda sky130_fd_pr__pfet_01v8     W=2     L=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XRSX  vblx   nsx    vssa   sky130_fd_pr__res_high_po W=0.35 L=8.3                                                 $ 7.7 kohm, 40 uA at 0.31 V; a resistor leaves ib_ta unloaded
XRSY  vbly   nsy    vssa   sky130_fd_pr__res_high_po W=0.35 L=8.3
XMSX  nsx    pdb    vssa   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58     $ opens the resistor in pd
XMSY  nsy    pdb    vssa   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLR  vbl    vbl    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.5   L=0.5  ad=0.145  as=0.145  pd=1.58   ps=1.58     $ a quarter of XMLX, 10 uA
XRSR  vbl    nsr0   vssa   sky130_fd_pr__res_high_po W=0.35 L=41                                                  $ 38 kohm, 10 uA at 0.38 V
XMSR  nsr0   pdb    vssa   vssa sky130_fd_pr__nfet_01v8     W=1     L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPX  vblx   pdb    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ legs off in pd
XMPY  vbly   pdb    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPR  vbl    pdb    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XC5   vdda   vblx   vdda   vdda sky130_fd_pr__pfet_01v8     W=25    L=10   ad=7.25   as=7.25   pd=50.58  ps=50.58    $ 2 pF gate, 7 mV per leg edge (0.5 pF gave 23 mV and a 90 mV drift)
XC6   vdda   vbly   vdda   vdda sky130_fd_pr__pfet_01v8     W=25    L=10   ad=7.25   as=7.25   pd=50.58  ps=50.58

* slice switch gate levels, a switch VGS plus 0.3 V, so the mirror drains sit still above Vdsat
* Main and replica have their own level: in the first cycle one slice starts while the other
* runs, and a shared level dented by the second switch's gate slowed the first by 2.5 %.
XM9   vbnm   vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=20    L=2    ad=5.8    as=5.8    pd=40.58  ps=40.58    $ 20 uA, twice the switch drivers' average draw
XM10  vbnm   vbnm   n10    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58     $ half a slice switch, same density and body bias
XR10  n10    vssa   vssa   sky130_fd_pr__res_high_po W=0.35 L=16                                                  $ 15 kohm, 0.3 V at 20 uA
XM11  vbnm   pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XC7   vbnm   vssa   sky130_fd_pr__cap_mim_m3_1 W=16 L=16                                                          $ 0.5 pF takes the switch-gate charge
XM12  vbnr   vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=20    L=2    ad=5.8    as=5.8    pd=40.58  ps=40.58
XM13  vbnr   vbnr   n13    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XR13  n13    vssa   vssa   sky130_fd_pr__res_high_po W=0.35 L=16
XM14  vbnr   pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XC8   vbnr   vssa   sky130_fd_pr__cap_mim_m3_1 W=16 L=16

*-------------------------------------------------------------------
* charge sources X and Y, legs to A, B and dump
*-------------------------------------------------------------------
XMX   ncx    vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=80    L=2    ad=23.2   as=23.2   pd=160.58 ps=160.58   $ 80 uA at gm/ID 8, L=2 for output resistance and match
XMXA  xa     gxa    ncx    vdda sky130_fd_pr__pfet_01v8     W=12    L=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58     $ switched cascode; W=12 leaves the source 0.49 V (0.39 at ss), W=4 left it in triode
XMXB  xb     gxb    ncx    vdda sky130_fd_pr__pfet_01v8     W=12    L=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58 
XMXD  dumpx  gxd    ncx    vdda sky130_fd_pr__pfet_01v8     W=12    L=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58 
XMXS  dumpx  dumpx  vssa   vssa sky130_fd_pr__nfet_01v8     W=8     L=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58    $ dump near the capacitor levels

XMY   ncy    vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=80    L=2    ad=23.2   as=23.2   pd=160.58 ps=160.58
XMYA  ya     gya    ncy    vdda sky130_fd_pr__pfet_01v8     W=12    L=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58 
XMYB  yb     gyb    ncy    vdda sky130_fd_pr__pfet_01v8     W=12    L=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58 
XMYD  dumpy  gyd    ncy    vdda sky130_fd_pr__pfet_01v8     W=12    L=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58 
XMYS  dumpy  dumpy  vssa   vssa sky130_fd_pr__nfet_01v8     W=8     L=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58

*-------------------------------------------------------------------
* capacitors, pairs A and B
*-------------------------------------------------------------------
XCXA  xa     vssa   sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                                            $ 0.1 pF
XCYA  ya     vssa   sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCXB  xb     vssa   sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCYB  yb     vssa   sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* reset, both capacitors of a pair from the one level node
XMRXA xa     rsta   vrst   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58     $ 0.1 ns at tt, 0.2 V settles to 1 mV in the 1 ns reset at ss
XMRYA ya     rsta   vrst   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMRXB xb     rstb   vrst   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMRYB yb     rstb   vrst   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* half-size dummies take back the channel charge, which would otherwise leave the pair below the threshold
XMDXA xa     rstan  xa     vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDYA ya     rstan  ya     vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDXB xb     rstbn  xb     vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDYB yb     rstbn  yb     vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* held at vssa in pd
XMPXA xa     pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42     $ L=0.5 for low leakage while awake
XMPYA ya     pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPXB xb     pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
XMPYB yb     pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42

*-------------------------------------------------------------------
* discharge slices, main and replica, one ratio trim
*-------------------------------------------------------------------
XMM0  nsm    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=40.3  L=2    ad=11.69  as=11.69  pd=81.18  ps=81.18    $ 37 uA, gain 2.00 near the middle code at tt
XMM1  nm1    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=2    ad=0.122  as=0.122  pd=1.42   ps=1.42     $ trim unit, 0.38 uA or 1 % of the slice
XMM2  nm2    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.84  L=2    ad=0.244  as=0.244  pd=2.26   ps=2.26
XMM3  nm3    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=1.68  L=2    ad=0.487  as=0.487  pd=3.94   ps=3.94
XMM4  nm4    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=3.36  L=2    ad=0.974  as=0.974  pd=7.3    ps=7.3
XTM1  nm1    tg0    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ static, drop negligible at a few uA
XTM2  nm2    tg1    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XTM3  nm3    tg2    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XTM4  nm4    tg3    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

XMR0  nsr    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=40.3  L=2    ad=11.69  as=11.69  pd=81.18  ps=81.18
XMR1  nr1    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
XMR2  nr2    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.84  L=2    ad=0.244  as=0.244  pd=2.26   ps=2.26
XMR3  nr3    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=1.68  L=2    ad=0.487  as=0.487  pd=3.94   ps=3.94
XMR4  nr4    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=3.36  L=2    ad=0.974  as=0.974  pd=7.3    ps=7.3
XTR1  nr1    tg0    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XTR2  nr2    tg1    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XTR3  nr3    tg2    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XTR4  nr4    tg3    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

* slice switches, switched cascodes onto the role-selected capacitor or the dump
XSMXA xa     gmxa   nsm    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58     $ saturated at vbnm, so nsm never moves; W=4 leaves the mirror 0.3 V
XSMYA ya     gmya   nsm    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSMXB xb     gmxb   nsm    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSMYB yb     gmyb   nsm    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSMD  vdda   gmd    nsm    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58     $ keeps the slice on between discharges

XSRXA xa     grxa   nsr    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSRYA ya     grya   nsr    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSRXB xb     grxb   nsr    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSRYB yb     gryb   nsr    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XSRD  vdda   grd    nsr    vssa sky130_fd_pr__nfet_01v8     W=4     L=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* comparator inputs, role-selected capacitor of the discharging pair
* Low-threshold gates, because at ss_1v62_m40 neither regular device conducts near 0.8 V.
XNMXA xa     s1     vcm    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58     $ 2 kohm into 20 fF of comparator input
XPMXA xa     s1n    vcm    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58     $ carries the top of the swing
XNMYA ya     s2     vcm    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPMYA ya     s2n    vcm    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNMXB xb     s3     vcm    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPMXB xb     s3n    vcm    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNMYB yb     s4     vcm    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPMYB yb     s4n    vcm    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNRYA ya     s1     vcr    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRYA ya     s1n    vcr    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNRXA xa     s2     vcr    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRXA xa     s2n    vcr    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNRYB yb     s3     vcr    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRYB yb     s3n    vcr    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNRXB xb     s4     vcr    vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPRXB xb     s4n    vcr    vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58

* comparator inputs held above the threshold between discharges
* Held at vrst they would recover only with the few millivolts between vrst and the
* threshold. The hold level shares the same charge into main and replica, so it cancels.
XNCM  vcm    s0     vhold  vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58     $ settles 40 fF within the reset
XPCM  vcm    s0n    vhold  vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
XNCR  vcr    s0     vhold  vssa sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XPCR  vcr    s0n    vhold  vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58

* hold level, 0.25 V above vrst; the sink returns the current, so vrst carries only the mismatch
XMH1  vhold  vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=20    L=2    ad=5.8    as=5.8    pd=40.58  ps=40.58    $ 20 uA, a copy of the sources
XRH   vhold  vrst   vssa   sky130_fd_pr__res_high_po W=0.35 L=13.5                                                $ 12.5 kohm, 0.25 V at 20 uA
XMH2  vrst   ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=22    L=2    ad=6.38   as=6.38   pd=44.58  ps=44.58    $ 20 uA back out of vrst, L of XM1 (L=0.5 gave 7.5 uA and lifted vrst 30 mV)
XCH   vdda   vhold  vdda   vdda sky130_fd_pr__pfet_01v8     W=15    L=8    ad=4.35   as=4.35   pd=30.58  ps=30.58    $ 1 pF gate, 5 mV per hold (0.5 pF MIM let it wander 0.3 V)

*-------------------------------------------------------------------
* pair selection, break before make
*-------------------------------------------------------------------
XI2   dis_b  dbn                               vdda vssa ta_inv
XD1   dis_b  dd1                               vdda vssa ta_inv
XD2   dd1    dd2                               vdda vssa ta_inv
XD3   dd2    dd3                               vdda vssa ta_inv
XD4   dd3    dd4                               vdda vssa ta_inv

XG33  dis_b  dd4    cona                       vdda vssa ta_nor2
XG34  dbn    dd3    conb                       vdda vssa ta_nor2

* comparators on a pair from its discharge start to its strobe, held at vhold otherwise
* The pair's reset latch marks its strobe. Gated by the strobe level, the next pair's discharge
* waited until the strobe fell after clr, 0.5 ns into the cycle.
XG35  cona   qan    gan                        vdda vssa ta_nand2
XG36  conb   qbn    gbn                        vdda vssa ta_nand2
XG37  gan    gbn    s0n                        vdda vssa ta_nand2
XI20  s0n    s0                                vdda vssa ta_inv
* comparator clear, over the hold interval and while arming
* The comparators sit at the reset level while arming, within a millivolt of their threshold at
* ss_1v62_m40, and they were still high when ped fell, so the delay cell took them for crossings.
XG38  s0n    pedn   hold                       vdda vssa ta_nand2
XI21  gan    gai                               vdda vssa ta_inv
XI22  gai    gad                               vdda vssa ta_inv
XI23  gbn    gbi                               vdda vssa ta_inv
XI24  gbi    gbd                               vdda vssa ta_inv

* integration target, pair A while B discharges and while arming
XG1   dis_b  ped    intan                      vdda vssa ta_nor2
XI3   intan  intbn                             vdda vssa ta_inv

*-------------------------------------------------------------------
* role latches, loaded from bit on the strobe's leading edge
*-------------------------------------------------------------------
XD5   strobe sd1                               vdda vssa ta_inv l=0.5
XD6   sd1    sd2                               vdda vssa ta_inv l=0.5
XD7   sd2    sd3                               vdda vssa ta_inv l=0.5
XG2   strobe sd3    stpn                       vdda vssa ta_nand2
XI4   bit    bitn                              vdda vssa ta_inv

XG3   stpn   intan  bitn   seta                vdda vssa ta_nor3
XG4   stpn   intan  bit    clra                vdda vssa ta_nor3
XL1   clra   ran    ra                         vdda vssa ta_nor2
XL2   seta   ped    ra     ran                 vdda vssa ta_nor3

XG5   stpn   intbn  bitn   setb                vdda vssa ta_nor3
XG6   stpn   intbn  bit    clrb                vdda vssa ta_nor3
XL3   clrb   rbn    rb                         vdda vssa ta_nor2
XL4   setb   rb     rbn                        vdda vssa ta_nor2

* selects, ra high puts XA on the main slice
XG7   gad    ran    s1                         vdda vssa ta_nor2 wn=0.84 wp=3.4
XG8   gad    ra     s2                         vdda vssa ta_nor2 wn=0.84 wp=3.4
XG9   gbd    rbn    s3                         vdda vssa ta_nor2 wn=0.84 wp=3.4
XG10  gbd    rb     s4                         vdda vssa ta_nor2 wn=0.84 wp=3.4
XI5   s1     s1n                               vdda vssa ta_inv
XI6   s2     s2n                               vdda vssa ta_inv
XI7   s3     s3n                               vdda vssa ta_inv
XI8   s4     s4n                               vdda vssa ta_inv
*-------------------------------------------------------------------
* discharge latches and slice switch drivers
*-------------------------------------------------------------------
* both latches cleared in pd and while arming, where the comparator clear hides every crossing
XG39  pd     ped    pdpn                       vdda vssa ta_nor2
XI44  pdpn   pdp                               vdda vssa ta_inv
XL5   cmp_m  pdp    qmn    qm                  vdda vssa ta_nor3 wn=0.84 wp=5
XL6   start_m qm    qmn                        vdda vssa ta_nor2 wn=0.84 wp=3.4
XL7   cmp_r  pdp    qrn    qr                  vdda vssa ta_nor3 wn=0.84 wp=5
XL8   start_r qr    qrn                        vdda vssa ta_nor2 wn=0.84 wp=3.4

XG11  qm     s1     hmxa                       vdda vssa ta_nand2
XG12  qm     s2     hmya                       vdda vssa ta_nand2
XG13  qm     s3     hmxb                       vdda vssa ta_nand2
XG14  qm     s4     hmyb                       vdda vssa ta_nand2
XG15  qmn    hmd                               vdda vssa ta_inv
XG16  qr     s2     hrxa                       vdda vssa ta_nand2
XG17  qr     s1     hrya                       vdda vssa ta_nand2
XG18  qr     s4     hrxb                       vdda vssa ta_nand2
XG19  qr     s3     hryb                       vdda vssa ta_nand2
XG20  qrn    hrd                               vdda vssa ta_inv
XS7   hmxa   gmxa                              vdda vbnm vssa ta_ninv
XS8   hmya   gmya                              vdda vbnm vssa ta_ninv
XS9   hmxb   gmxb                              vdda vbnm vssa ta_ninv
XS10  hmyb   gmyb                              vdda vbnm vssa ta_ninv
XS11  hmd    gmd                               vdda vbnm vssa ta_ninv
XS12  hrxa   grxa                              vdda vbnr vssa ta_ninv
XS13  hrya   grya                              vdda vbnr vssa ta_ninv
XS14  hrxb   grxb                              vdda vbnr vssa ta_ninv
XS15  hryb   gryb                              vdda vbnr vssa ta_ninv
XS16  hrd    grd                               vdda vbnr vssa ta_ninv

*-------------------------------------------------------------------
* resets
*-------------------------------------------------------------------
XI9   ped    pedn                              vdda vssa ta_inv
XG21  pedn   arm    rpa                        vdda vssa ta_nor2

* reset latches, set on the strobe's leading edge for the pair that was discharging
* A level strobe would reset the next pair too, because the strobe outlives the toggle.
* Each reset lasts on through the other pair's replica discharge (qr), so the pair is released
* at the replica crossing R, the earliest moment a leg of its next integration can turn on.
* The release runs through two gates from qr, so the reset has let go well before a leg of
* an edge that follows R closely turns on.
XG41  dis_b  qr     ncla                       vdda vssa ta_nand2
XI45  ncla   cla                               vdda vssa ta_inv
XI47  rpa    rpan                              vdda vssa ta_inv
XG22  stpn   dis_b  seta2                      vdda vssa ta_nor2
XL11  cla    ped    qan    qa                  vdda vssa ta_nor3
XL12  seta2  qa     qan                        vdda vssa ta_nor2
XG23  rpan   qan    ncla   rsta                vdda vssa ta_nand3 wn=2.52 wp=1.68
XI11  rsta   rstan                             vdda vssa ta_inv wn=0.84 wp=1.68

* pair B waits in reset from arming until the first discharge starts
XL9   start_r start_m wbn wb                   vdda vssa ta_nor3
XL10  ped    wb     wbn                        vdda vssa ta_nor2
XG42  dbn    qr     nclb                       vdda vssa ta_nand2
XI46  nclb   clb                               vdda vssa ta_inv
XG24  stpn   dbn    setb2                      vdda vssa ta_nor2
XL13  clb    ped    qbn    qb                  vdda vssa ta_nor3
XL14  setb2  qb     qbn                        vdda vssa ta_nor2
XG25  wbn    qbn    nclb   rstb                vdda vssa ta_nand3 wn=2.52 wp=1.68
XI12  rstb   rstbn                             vdda vssa ta_inv wn=0.84 wp=1.68

*-------------------------------------------------------------------
* edge buffers, legs and end separate
*-------------------------------------------------------------------
XI13  lead   ldn                               vdda vssa ta_inv wn=1 wp=2
XI14  lead   lden                              vdda vssa ta_inv
XI15  lag    lgn                               vdda vssa ta_inv wn=1 wp=2
XI16  lag    lgen                              vdda vssa ta_inv
XI17  ldn    ldp                               vdda vssa ta_inv
XI18  lgn    lgp                               vdda vssa ta_inv

* the dump leg lets go only after the capacitor leg has taken the current
* A source whose drain floats even for 30 ps kicks its gate and comes back 20 % high.
XI25  ldp    ldq                               vdda vssa ta_inv
XI26  ldq    ldr                               vdda vssa ta_inv
XI27  lgp    lgq                               vdda vssa ta_inv
XI28  lgq    lgr                               vdda vssa ta_inv

* common end, Tp after the later edge
* Each source's current settles for about 200 ps after its leg turns on. Tp is long enough for the
* later source to settle before the end, or the charge per picosecond of y falls as y grows.
XG26  lden   lgen   both                       vdda vssa ta_nor2
XD8   both   tp1                               vdda vssa ta_inv
XD9   tp1    tp2                               vdda vssa ta_inv
XD10  tp2    tp3                               vdda vssa ta_inv
XD11  tp3    tp4                               vdda vssa ta_inv
XD13  tp4    tp5                               vdda vssa ta_inv
XD14  tp5    tp6                               vdda vssa ta_inv
XD12  tp6    endn                              vdda vssa ta_inv wn=1 wp=2
XI19  endn   end                               vdda vssa ta_inv wn=1 wp=2

* dumps take the current back only after the capacitor legs have let go
XI29  end    endl                              vdda vssa ta_inv wn=1 wp=2

* leg drivers, low rail at the leg-gate bias
* Every edge must settle well inside Tp, or the later leg's charge depends on how late it came.
XG27  ldp    endn   intbn  nxa                 vdda vssa ta_nand3
XG28  ldp    endn   intan  nxb                 vdda vssa ta_nand3
XI30  nxa    inxa                              vdda vssa ta_inv wn=1 wp=2
XI31  nxb    inxb                              vdda vssa ta_inv wn=1 wp=2
XG29  ldr    endl   inxd                       vdda vssa ta_nand2 wn=1 wp=1
XS1   inxa   gxa                               vdda vblx vssa ta_sinv
XS2   inxb   gxb                               vdda vblx vssa ta_sinv
XS3   inxd   gxd                               vdda vblx vssa ta_sinv

XG30  lgp    endn   intbn  nya                 vdda vssa ta_nand3
XG31  lgp    endn   intan  nyb                 vdda vssa ta_nand3
XI32  nya    inya                              vdda vssa ta_inv wn=1 wp=2
XI33  nyb    inyb                              vdda vssa ta_inv wn=1 wp=2
XG32  lgr    endl   inyd                       vdda vssa ta_nand2 wn=1 wp=1
XS4   inya   gya                               vdda vbly vssa ta_sinv
XS5   inyb   gyb                               vdda vbly vssa ta_sinv
XS6   inyd   gyd                               vdda vbly vssa ta_sinv

*-------------------------------------------------------------------
* wire loads (estimated, dropped once drawn)
*-------------------------------------------------------------------
Cw_ncx    ncx   vssa  4f
Cw_ncy    ncy   vssa  4f
Cw_xa     xa    vssa  3f
Cw_ya     ya    vssa  3f
Cw_xb     xb    vssa  3f
Cw_yb     yb    vssa  3f
Cw_vcm    vcm   vssa  5f
Cw_vcr    vcr   vssa  5f
Cw_nsm    nsm   vssa  3f
Cw_nsr    nsr   vssa  3f
Cw_gxa    gxa   vssa  2f
Cw_gxb    gxb   vssa  2f
Cw_gxd    gxd   vssa  2f
Cw_gya    gya   vssa  2f
Cw_gyb    gyb   vssa  2f
Cw_gyd    gyd   vssa  2f
Cw_end    end   vssa  2f
.ends time_amp

*-------------------------------------------------------------------
* ta_inv   static inverter
*-------------------------------------------------------------------
.subckt ta_inv in out vdda vssa wn=0.42 wp=0.84 l=0.15
XMN  out in vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_inv

*-------------------------------------------------------------------
* ta_nand2   two-input nand
*-------------------------------------------------------------------
.subckt ta_nand2 a b out vdda vssa wn=0.84 wp=0.84
XMN1 out a  n1   vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1  b  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 out a  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 out b  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_nand2

*-------------------------------------------------------------------
* ta_nor2   two-input nor
*-------------------------------------------------------------------
.subckt ta_nor2 a b out vdda vssa wn=0.42 wp=1.68
XMN1 out a  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 out b  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 n1  a  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 out b  n1   vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_nor2

*-------------------------------------------------------------------
* ta_nor3   three-input nor
*-------------------------------------------------------------------
.subckt ta_nor3 a b c out vdda vssa wn=0.42 wp=2.52
XMN1 out a  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 out b  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 out c  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 n1  a  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 n2  b  n1   vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 out c  n2   vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_nor3

*-------------------------------------------------------------------
* ta_ninv   slice switch driver between the switch-gate bias and vssa
*-------------------------------------------------------------------
.subckt ta_ninv in out vdda vhigh vssa
XMN  out in vssa  vssa sky130_fd_pr__nfet_01v8     W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP  out in vhigh vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ta_ninv

*-------------------------------------------------------------------
* ta_nand3   three-input nand
*-------------------------------------------------------------------
.subckt ta_nand3 a b c out vdda vssa wn=1.26 wp=0.84
XMN1 out a  n1   vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1  b  n2   vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 n2  c  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 out a  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 out b  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 out c  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_nand3

*-------------------------------------------------------------------
* ta_sinv   leg gate driver between vdda and the leg-gate bias
*-------------------------------------------------------------------
.subckt ta_sinv in out vdda vlow vssa
* The leg takes its full current only in the last tens of millivolts of its gate's fall, and until
* then the source current charges ncx, so the pull-down is three times the pull-up's strength.
XMN  out in vlow vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ta_sinv
