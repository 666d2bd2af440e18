*-------------------------------------------------------------------
* bias_ref.spice   beta-multiplier reference, mirrors and levels
*-------------------------------------------------------------------
.subckt bias_ref vdda vssa pd ib_ta ib_cmpm ib_cmpr ib_dly ib_arb vrst vthm vthr

* power-down complement
XMPI  pdb   pd    vdda  vdda  sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNI  pdb   pd    vssa  vssa  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* beta multiplier
XN1   nb    nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58   $ gm/ID 12 at 10 uA
XN2a  pb    nb    ns    vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58   $ four copies of XN1 for K = 4
XN2b  pb    nb    ns    vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XN2c  pb    nb    ns    vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XN2d  pb    nb    ns    vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XR1   ns    vssa  vssa  sky130_fd_pr__res_high_po W=1.0 L=21.7                                               $ VGS difference, less body effect, over 10 uA
XP1   pb    pb    vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58  $ gm/ID 10 at 10 uA
XP2   nb    pb    vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58

* start-up
XSUP  su    nb    vdda  vdda  sky130_fd_pr__pfet_01v8 W=0.42 L=8.0  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak pull-up, under 1 uA once running
XSUN  su    nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ low threshold, releases at nb of about 0.4 V
XSUK  pb    su    sk    vssa  sky130_fd_pr__nfet_01v8 W=0.5  L=2.0  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ kick ends before the loop overshoots
XSUE  sk    pdb   vssa  vssa  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* power-down clamps
XPDP  pb    pdb   vdda  vdda  sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDN  nb    pd    vssa  vssa  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* bias outputs, 10 uA each
XPTA  ib_ta   pb  vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58  $ copies of XP1
XPCM  ib_cmpm pb  vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58
XPCR  ib_cmpr pb  vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58
XPDL  ib_dly  pb  vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58
XPAR  ib_arb  pb  vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58

* level string, from the supply to a stack of two diodes
* A divider of the supply alone put vrst at 0.48 V at ss_1v62_m40 and 0.72 V at ff_1v98_85. The
* stack rises at ss, where the supply falls, so the two cancel within 10 mV over the corners.
XSDV  dt    pd    vdda  vdda  sky130_fd_pr__pfet_01v8 W=4.0  L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ opens the string in pd
XRT   dt    nr    vssa  sky130_fd_pr__res_high_po W=1.0 L=222                                               $ top four fifths of the string, 5 uA at tt
XRB   nr    nd    vssa  sky130_fd_pr__res_high_po W=1.0 L=59
XPND  nd    pb    vdda  vdda  sky130_fd_pr__pfet_01v8 W=8.5  L=1.0  ad=2.465 as=2.465 pd=17.58 ps=17.58  $ 10 uA into the stack, a copy of XP1
XND   nd    nd    nd1   vssa  sky130_fd_pr__nfet_01v8 W=30   L=0.5  ad=8.7   as=8.7   pd=60.58 ps=60.58  $ near weak inversion, 1.34 V for the pair at tt
XND2  nd1   nd1   vssa  vssa  sky130_fd_pr__nfet_01v8 W=30   L=0.5  ad=8.7   as=8.7   pd=60.58 ps=60.58
XSDN  nr    pd    vssa  vssa  sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ follower gates to vssa in pd

* reset level follower, 40 uA
* In pd the string is open and nr must be held low. Left floating near 0.6 V, it kept the followers
* on, and they sourced 26 uA at ff_1v98_85 into the time amplifier's capacitors held at vssa.
XFR1  vdda  nr    vrst  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=0.5  ad=1.015 as=1.015 pd=7.58  ps=7.58    $ 10 uA each, the density of the threshold followers
XFR2  vdda  nr    vrst  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=0.5  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XFR3  vdda  nr    vrst  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=0.5  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XFR4  vdda  nr    vrst  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=0.5  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XNSR1 vrst  nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58   $ copies of XN1
XNSR2 vrst  nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XNSR3 vrst  nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XNSR4 vrst  nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XCR   vrst  vssa  sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6                                                   $ 2 pF keeps a pair's 45 fC reset to 20 mV

* threshold followers, 10 uA each
XFM   vdda  nr    vthm  vssa  sky130_fd_pr__nfet_01v8 W=3.3  L=0.5  ad=0.957 as=0.957 pd=7.18  ps=7.18    $ narrower than XFR, so 5 mV below vrst at every corner
XNSM  vthm  nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XCM   vthm  vssa  sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XFP   vdda  nr    vthr  vssa  sky130_fd_pr__nfet_01v8 W=3.3  L=0.5  ad=0.957 as=0.957 pd=7.18  ps=7.18 
XNSP  vthr  nb    vssa  vssa  sky130_fd_pr__nfet_01v8 W=3.5  L=1.0  ad=1.015 as=1.015 pd=7.58  ps=7.58 
XCP   vthr  vssa  sky130_fd_pr__cap_mim_m3_1 W=16 L=16

*-------------------------------------------------------------------
* wire loads (estimated, dropped once drawn)
*-------------------------------------------------------------------
Cw_pb    pb    vssa 20f
Cw_nb    nb    vssa 20f
Cw_vrst  vrst  vssa 30f
Cw_vthm  vthm  vssa 20f
Cw_vthr  vthr  vssa 20f
.ends
