*-------------------------------------------------------------------
* tref_delay.spice   trimmed reference delay and edge steering
*-------------------------------------------------------------------

*------------------------------------------------------------- gates

.subckt dly_inv a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum-area logic
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends

.subckt dly_buf a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ fanout of four from dly_inv
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends

.subckt dly_out a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ 15 fF of window and arbiter in about 25 ps
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=6   L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
.ends

.subckt dly_nand2 a b y vdda vssa
XM1  y  a  n1   vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ stack of two
XM2  n1 b  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM3  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM4  y  b  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends

.subckt dly_nand2s a b y vdda vssa
XM1  y  a  n1   vssa sky130_fd_pr__nfet_01v8 W=4   L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58   $ drives the 20 um ramp switch and its complement
XM2  n1 b  vssa vssa sky130_fd_pr__nfet_01v8 W=4   L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XM3  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ ramp reset takes 0.5 ns, r stays low for 2 ns
XM4  y  b  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends

.subckt dly_nand3 a b c y vdda vssa
XM1  y  a  n1   vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of three
XM2  n1 b  n2   vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3  n2 c  vssa vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM5  y  b  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM6  y  c  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends

.subckt dly_invl a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ the time amplifier's strobe-pulse inverter, so both track
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt dly_nor2 a b y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2  y  b  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3  y  a  n1   vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ stack of two PMOS
XM4  n1 b  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends

.subckt dly_nor3 a b c y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2  y  b  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3  y  c  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4  y  a  n1   vdda sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ stack of three PMOS
XM5  n1 b  n2   vdda sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XM6  n2 c  vdda vdda sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
.ends

* rising-edge pulse, about 200 ps wide, active low
.subckt dly_pulse a en y vdda vssa
X1   a   d1  vdda vssa dly_inv
X2   d1  d2  vdda vssa dly_inv
X3   d2  d3  vdda vssa dly_inv
XC1  d1  vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2                 $ about 70 ps per stage
XC2  d2  vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3  d3  vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X4   a   d3  en  y vdda vssa dly_nand3
.ends

*------------------------------------------------------------- delay and steering

.subckt tref_delay vdda vssa pd ib_dly tt0 tt1 tt2 tt3 r c start stop arm ped run strobe
+ lead lag lead_a lag_a start_r start_m clr dis_b

* power-down complement
Xpdn   pd   pd_n vdda vssa dly_inv

* crossings start the edges only outside arming
* The sequencer's last toggle selects pair A while it is reset at vrst, and its comparators,
* within millivolts of their threshold, fired and put LEAD and LAG on the legs before the pedestal.
Xlive  pd   ped  live vdda vssa dly_nor2

*------------------------------------------------------------- bias
* Vgs over R: the follower XMB7 copies the lower diode's Vgs onto XR1, so the ramp
* current is a threshold-like voltage over a poly resistor
XMB1  ib_dly ib_dly vssa vssa sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58    $ diode for 10 uA, gm/ID about 12
XMB0  ib_dly pd     vssa vssa sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds the mirror gate at its rail in pd
XMB2  pb     ib_dly vssa vssa sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58    $ 1:1 copy
XMB3  pb     pb     vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4  L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB9  pb     pd_n   vdda vdda sky130_fd_pr__pfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4  vg2    pb     vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4  L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58    $ 10 uA into the diode stack
XMB5  vg2    vg2    vs1  vssa sky130_fd_pr__nfet_01v8 W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ same density and body bias as XMB7
XMB6  vs1    vs1    vssa vssa sky130_fd_pr__nfet_01v8 W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMB11 vg2    pd     vssa vssa sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ turns the follower off in pd
XMB7  pr     vg2    vr   vssa sky130_fd_pr__nfet_01v8 W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58    $ four times XMB5 for 40 uA
XR1   vr     vssa   vssa sky130_fd_pr__res_high_po w=0.35 l=14                                      $ 15 kohm sets 40 uA from 0.6 V
XMB8a pr     pr     vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ reference for the ramp source, two units at 20 uA each:
XMB8b pr     pr     vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ twice the gm of one, so pr recovers from each ramp's kick in 5 ns
XMB10 pr     pd_n   vdda vdda sky130_fd_pr__pfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPR  pr     vdda   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                              $ 2 pF; 1 pF with one 20 uA unit moved Tref 3.7 ps over a conversion, 4 pF took 250 ns to settle after pd

*------------------------------------------------------------- lead path
Xrin   r    live rb   vdda vssa dly_nand2s

* ramp stage, 24 x 20 uA steered into the MIM capacitor
* The source runs into the sink from the discharge start until lead, so ns has settled and the
* ramp starts at full current when r rises. Without the enable the sink is open and ns floats up.
XMD1  ns   pr   vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4  L=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58 m=24 $ 480 uA, 12 times the two reference units
XMD2  ramp rb   ns   vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ low VGS keeps XMD1 saturated at ss_1v62_m40
XMD4  sink rbb  ns   vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ same as XMD2, so ns does not move
XMD5  sink en   vssa vssa sky130_fd_pr__nfet_01v8 W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 0.15 V at 480 uA
XMD3  ramp rb   vssa vssa sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ reset only
Xrbb   rb   rbb  vdda vssa dly_out
XC0   ramp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* trim capacitors, 1 x 1 um units switched to vssa
XCT0  ramp t0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT1a ramp t1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT1b ramp t1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2a ramp t2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2b ramp t2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2c ramp t2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2d ramp t2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3a ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3b ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3c ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3d ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3e ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3f ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3g ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3h ramp t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XMT0  t0   tt0  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 5 ps of R C per unit
XMT1  t1   tt1  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMT2  t2   tt2  vssa vssa sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMT3  t3   tt3  vssa vssa sky130_fd_pr__nfet_01v8 W=4   L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* detector and output buffers
Xdet   ramp  det  vdda vssa dly_buf
Xl1    det   l1   vdda vssa dly_inv
Xstop  l1    pd   en_reset_n vdda vssa dly_nor2
* arbiter tap, then the pedestal joins the leg-driver path behind it
Xl2    l1    l2     vdda vssa dly_buf
Xla    l2    lead_a vdda vssa dly_buf
Xlp    l1    pedge  lead_n vdda vssa dly_nor2
Xl3    lead_n lead  vdda vssa dly_out

*------------------------------------------------------------- lag path
Xcin   c    live cb   vdda vssa dly_nand2s
XMS1  cs   cb   vdda vdda sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ same gate load as the ramp stage
XMS2  cs   cb   vssa vssa sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xcbb   cb   cbb  vdda vssa dly_out
Xcdet  cs    cdet vdda vssa dly_buf
Xg1    cdet  g1   vdda vssa dly_inv
Xgdum  g1    vssa g1_dummy vdda vssa dly_nor2
Xg2    g1    g2     vdda vssa dly_buf
Xga    g2    lag_a  vdda vssa dly_buf
Xgp    g1    pedge  lag_n  vdda vssa dly_nor2
Xg3    lag_n lag    vdda vssa dly_out

*------------------------------------------------------------- edge steering
Xpedn  ped   ped_n  vdda vssa dly_inv
Xarm   arm   first_n ped_n arm_first_n vdda vssa dly_nand3
Xarmp  arm_first_n armed vdda vssa dly_inv

* first strobe, after which START and STOP start nothing until the next arming
Xlivn  live   live_n vdda vssa dly_inv
Xfst1  live_n first_n first   vdda vssa dly_nor2
Xfst2  strobe first   first_n vdda vssa dly_nor2

* pedestal edge, one edge for both leg drivers while ped is high, after pair A's reset has let go
Xpd1   arm   pa1    vdda vssa dly_inv
Xpc1   pa1   vssa   sky130_fd_pr__cap_mim_m3_1 w=3 l=3                 $ about 0.3 ns after arm
Xpd2   pa1   pa2    vdda vssa dly_inv
Xpc2   pa2   vssa   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xpg    pa2   ped    pedge_n vdda vssa dly_nand2
Xpg2   pedge_n pedge vdda vssa dly_inv

* first cycle, START and STOP through identical paths
Xpr    start armed  pulse_r_n vdda vssa dly_pulse
Xpm    stop  armed  pulse_m_n vdda vssa dly_pulse

*------------------------------------------------------------- loop control
* pair toggle, one step on each strobe while run is high
* run is taken at the strobe's rising edge, because the sequencer lowers it from the fifth
* hit, which follows the fifth strobe by a few gates.
Xck    strobe run   tog_ck_n vdda vssa dly_nand2
Xcki   tog_ck_n tog_ck vdda vssa dly_inv

* edge-triggered toggle, cleared in pd and while ped is high (pair A first)
Xtf1   tf4    tf2    tf1  vdda vssa dly_nand2
Xtf2   tf1    live   tog_ck tf2  vdda vssa dly_nand3
Xtf3   tf2    tog_ck tf4  tf3  vdda vssa dly_nand3
Xtf4   tf3    live   tog_n tf4  vdda vssa dly_nand3
Xtf5   tf2    tog_n  tog  vdda vssa dly_nand2
Xtf6   tog    tf3    live tog_n vdda vssa dly_nand3

* pair select out, four L=0.5 inverters late
* The time amplifier loads its role and reset latches from dis_b during its own strobe pulse,
* which three such inverters end, so dis_b must not move before then.
Xsd1   tog    sd1   vdda vssa dly_invl
Xsd2   sd1    sd2   vdda vssa dly_invl
Xsd3   sd2    sd3   vdda vssa dly_invl
Xsd4   sd3    sd4   vdda vssa dly_invl
Xdsb   sd4    dis_bn vdda vssa dly_buf
Xdso   dis_bn dis_b  vdda vssa dly_out

* loop cycles, one start pulse on each toggle edge
* The enable is live, which falls before the clear lets the toggle return to pair A,
* so the return starts no discharge.
Xpa    dis_bn live  loop_a_n vdda vssa dly_pulse
Xpb    dis_b  live  loop_b_n vdda vssa dly_pulse
Xloop  loop_a_n loop_b_n loop   vdda vssa dly_nand2
Xloopn loop     loop_n   vdda vssa dly_buf

Xsr    pulse_r_n loop_n sr   vdda vssa dly_nand2
Xsr1   sr    sr1     vdda vssa dly_inv
Xsr2   sr1   start_r vdda vssa dly_buf
Xsm    pulse_m_n loop_n sm   vdda vssa dly_nand2
Xsm1   sm    sm1     vdda vssa dly_inv
Xsm2   sm1   start_m vdda vssa dly_buf

* ramp source enable, set by the replica discharge start that precedes r, cleared by lead
* Both start paths carry an identical tap, so the latch loads neither path more than the other.
Xtapr  sr    tap_r    vdda vssa dly_inv
Xtapm  sm    tap_m    vdda vssa dly_inv
Xena   tap_r en_n en       vdda vssa dly_nand2
Xendum tap_m vdda en_dummy vdda vssa dly_nand2
Xenb   en    en_reset_n en_n vdda vssa dly_nand2

* arbiter clear, on each loop pulse and between conversions
Xidle  arm   run    idle vdda vssa dly_nor2
Xidlen idle  idle_n vdda vssa dly_inv
Xclr   loop_n idle_n clr0  vdda vssa dly_nand2
Xclr1  clr0  clr1   vdda vssa dly_inv
Xclr2  clr1  clr    vdda vssa dly_buf

* wire loads (estimated, dropped once drawn)
Cw_ramp  ramp  vssa 2f
Cw_cs    cs    vssa 2f
Cw_ns    ns    vssa 2f
Cw_loop  loop_n vssa 2f
.ends
