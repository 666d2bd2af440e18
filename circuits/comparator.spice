*-------------------------------------------------------------------
* comparator.spice   PMOS-input crossing detector, 0.6 V threshold
*-------------------------------------------------------------------
.subckt comparator vdda vssa pd rst ib vth vin out

*-------------------------------------------------------------------
* power-down complement
*-------------------------------------------------------------------
XI1   pd    pdb   vdda  vssa cmp_inv wn=0.42 wp=0.42

*-------------------------------------------------------------------
* bias
*-------------------------------------------------------------------
XM1   ib    ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA at gm/ID 9.5
XM2   ib    pd    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ gate to rail in pd
XM3a  pb    ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.5  L=1    ad=0.145 as=0.145 pd=1.58  ps=1.58   $ three quarters of ib pull pb down from vdda after pd, the tail within 2 % by 80 ns at ss_1v62_m40
XM3b  pb    ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.5  L=1    ad=0.145 as=0.145 pd=1.58  ps=1.58   $ copies of one narrow leg, so the ratio to ib holds at every corner
XM3c  pb    ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.5  L=1    ad=0.145 as=0.145 pd=1.58  ps=1.58
XM4a  pb    pb    vdda  vdda sky130_fd_pr__pfet_01v8     W=1    L=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 2.3 uA each at gm/ID 10
XM4b  pb    pb    vdda  vdda sky130_fd_pr__pfet_01v8     W=1    L=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one diode per leg keeps the density, and so the tail, as with one leg
XM4c  pb    pb    vdda  vdda sky130_fd_pr__pfet_01v8     W=1    L=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM5   pb    pdb   vdda  vdda sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ tail off in pd
XC1   pb    vdda  sky130_fd_pr__cap_mim_m3_1 W=8 L=8                                                          $ holds pb against the tail's drain swing

*-------------------------------------------------------------------
* input pair, mirror load
*-------------------------------------------------------------------
XM6   tail  pb    vdda  vdda sky130_fd_pr__pfet_01v8     W=20   L=0.5  ad=2.9   as=5.8   pd=20.58 ps=21.16  $ 20 times one narrow diode, 21 uA at tt
XM7   n2    vin   tail  vdda sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=0.58  as=1.16  pd=4.58  ps=5.16   $ lvt for the ss headroom, 5 fF at the input
XM8   m1    vth   tail  vdda sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=0.58  as=1.16  pd=4.58  ps=5.16
XM9   m1    m1    vssa  vssa sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ short and narrow keeps the mirror pole fast
XM10  n2    m1    vssa  vssa sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM11  n2    pd    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ output low in pd
XM15  n2    rst   vssa  vssa sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ clears n2 while the input is held high; the mirror alone took 1.5 ns at ss

*-------------------------------------------------------------------
* output stage
*-------------------------------------------------------------------
* The first inverter has an lvt NMOS so that it trips close to the
* mirror's diode level, which is where n2 sits at balance.
XI2   n2    n3    vdda  vssa cmp_invl wn=0.84 wp=0.42
XI3   n3    n4    vdda  vssa cmp_inv  wn=0.42 wp=0.42
XI4   n4    n5    vdda  vssa cmp_inv  wn=0.84 wp=1.68
XM12  vh    pd    vdda  vdda sky130_fd_pr__pfet_01v8     W=16   L=0.15 ad=2.32  as=4.64  pd=16.58 ps=17.16  $ off in pd, the stack cuts the 85 C leakage of XM13
XM13  out   n5    vh    vdda sky130_fd_pr__pfet_01v8     W=5    L=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 20 fF to mid-rail in about 40 ps
XM14  out   n5    vssa  vssa sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*-------------------------------------------------------------------
* wire loads (estimated, dropped once drawn)
*-------------------------------------------------------------------
Cw_tail  tail  vssa  1f
Cw_m1    m1    vssa  1f
Cw_n2    n2    vssa  1f
Cw_n3    n3    vssa  1f
Cw_out   out   vssa  3f
.ends comparator

*-------------------------------------------------------------------
* cmp_inv   static inverter
*-------------------------------------------------------------------
.subckt cmp_inv in out vdda vssa wn=0.42 wp=0.84
XMN  out in vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmp_inv

*-------------------------------------------------------------------
* cmp_invl   inverter with a low-threshold NMOS
*-------------------------------------------------------------------
.subckt cmp_invl in out vdda vssa wn=0.42 wp=0.84
XMN  out in vssa vssa sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8     W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmp_invl
