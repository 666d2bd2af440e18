*-------------------------------------------------------------------
* comparator.spice   two-stage continuous-time crossing detector
*-------------------------------------------------------------------
.subckt comparator vdda vssa pd ib vth vin out

*-------------------------------------------------------------------
* power-down complement
*-------------------------------------------------------------------
XI1   pd   pdb  vdda vssa cmp_inv wn=0.42 wp=0.84

*-------------------------------------------------------------------
* bias
*-------------------------------------------------------------------
XM1   ib    ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58      $ 10 uA diode, gm/ID 9.5
XM2   ib    pd    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42      $ gate to rail in pd
XM3   tail  ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=4    L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58      $ 2x the diode, 20 uA tail

*-------------------------------------------------------------------
* first stage, diode loads
*-------------------------------------------------------------------
XM4   n1a   vin   tail  vssa sky130_fd_pr__nfet_01v8_lvt W=5    L=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58    $ lvt for headroom at ss, 2.5 um2 for offset
XM5   n1o   vth   tail  vssa sky130_fd_pr__nfet_01v8_lvt W=5    L=0.5  ad=1.45  as=1.45  pd=10.58 ps=10.58 
XM6   n1a   n1a   vdda  vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58        $ lvt keeps the pair in saturation at ss, shortest lvt L
XM7   n1o   n1o   vdda  vdda sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  
XM8   n1a   pdb   vdda  vdda sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42      $ mirror gates to rail in pd
XM9   n1o   pdb   vdda  vdda sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  
XM15  n1a   ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29  as=0.29  pd=2.58  ps=2.58      $ 5 uA bleed keeps the diode from cutting off
XM16  n1o   ib    vssa  vssa sky130_fd_pr__nfet_01v8     W=1    L=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  

*-------------------------------------------------------------------
* second stage, mirrored to one output
*-------------------------------------------------------------------
XM10  n2    n1o   vdda  vdda sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435 as=0.435 pd=3.58  ps=3.58        $ 1.5x the load current at balance
XM11  n3    n1a   vdda  vdda sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435 as=0.435 pd=3.58  ps=3.58  
XM12  n3    n3    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.5  L=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58        $ short L keeps the mirror pole high
XM13  n2    n3    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.5  L=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58  
XM14  n2    pd    vssa  vssa sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42      $ output low in pd

*-------------------------------------------------------------------
* output buffer
*-------------------------------------------------------------------
XI2   n2   n4   vdda vssa cmp_inv wn=1    wp=0.42
XI3   n4   out   vdda vssa cmp_inv wn=1    wp=2

*-------------------------------------------------------------------
* wire loads (estimated, dropped once drawn)
*-------------------------------------------------------------------
Cw_n1a   n1a   vssa  1f
Cw_n1o   n1o   vssa  1f
Cw_n2    n2    vssa  1f
Cw_out   out   vssa  3f
.ends comparator

*-------------------------------------------------------------------
* cmp_inv   static inverter
*-------------------------------------------------------------------
.subckt cmp_inv in out vdda vssa wn=0.42 wp=0.84
XMN  out in vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cmp_inv
