*-------------------------------------------------------------------
* arbiter.spice   NAND SR-latch arbiter with strobed bit latch
*-------------------------------------------------------------------

*------------------------------------------------------------- gates

.subckt arb_inv a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum-area logic
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 2:1 for equal edges
.ends

.subckt arb_buf a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ drives 10 fF in about 30 ps
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends

.subckt arb_det a y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ trips near an NMOS threshold on the rising RC node
XM2  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt arb_nand2 a b y vdda vssa
XM1  y  a  n1   vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ stack of two, twice the inverter
XM2  n1 b  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM3  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM4  y  b  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends

.subckt arb_nand2s a b y vdda vssa
XM1  y  a  n1   vssa sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ drives three output buffers
XM2  n1 b  vssa vssa sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XM3  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XM4  y  b  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends

.subckt arb_nand3 a b c y vdda vssa
XM1  y  a  n1   vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of three
XM2  n1 b  n2   vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3  n2 c  vssa vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4  y  a  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM5  y  b  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM6  y  c  vdda vdda sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends

.subckt arb_nor3 a b c y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2  y  b  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3  y  c  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4  y  a  n1   vdda sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ stack of three PMOS
XM5  n1 b  n2   vdda sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XM6  n2 c  vdda vdda sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
.ends

.subckt arb_nor2 a b y vdda vssa
XM1  y  a  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2  y  b  vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3  y  a  n1   vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ stack of two PMOS
XM4  n1 b  vdda vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends

*------------------------------------------------------------- arbiter

.subckt arbiter vdda vssa pd ped lead lag clr bit hit strobe

* clear, asserted low, and held while the pedestal request is high
Xclr   clr  pd   ped  clear_n vdda vssa arb_nor3

* SR latch on the rising edges, q1 falls when lead wins
XM1   q1  lead n1   vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input pair, W=4 for an offset sigma near 0.5 ps
XM2   n1  q2   vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cross-coupled, same size for a symmetric loop gain
XM3   q1  lead vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4   q1  q2   vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5   q2  lag  n2   vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6   n2  q1   vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7   q2  lag  vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8   q2  q1   vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* metastability filter, each grant high only once q1 and q2 differ by a threshold
XM9   win1 q1  q2   vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ a quarter of the latch gate on each node
XM10  win1 q1  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XM11  win2 q2  q1   vdda sky130_fd_pr__pfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XM12  win2 q2  vssa vssa sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* hit, both inputs high
Xhit   lead lag  both_n  vdda vssa arb_nand2
Xboth  both_n    both    vdda vssa arb_buf

* strobe delay, poly resistor into MIM capacitor
XR1    both      ramp    vssa sky130_fd_pr__res_high_po w=0.35 l=4       $ RC share of the strobe delay follows the kit R and C corners
XC1    ramp      vssa    sky130_fd_pr__cap_mim_m3_1 w=3 l=2.5
Xsq1   ramp      settle_n vdda vssa arb_det
* settle also needs both inputs still high: the RC node outlives a fast return of both
* inputs at 1.98 V and 85 C, and the re-armed latch then strobed the old edges again
Xsq2   settle_n  arn     both_n  settle  vdda vssa arb_nor3
Xsq3   settle    set_n   vdda vssa arb_inv

* re-arm latch, set once both inputs have been low and cleared by the strobe
* The inputs can still be high at the next clear, because the comparators recover slowly,
* and a clear alone would then latch the old edges a second time.
Xidle  lead      lag      idle    vdda vssa arb_nor2
Xar1   strobe    arn      ar      vdda vssa arb_nor2
Xar2   idle      ar       arn     vdda vssa arb_nor2

* strobe latch, clear dominant
Xsa    set_n     strobe_n sa      vdda vssa arb_nand2
Xsb    clear_n   sa       strobe_n vdda vssa arb_nand2s

* bit latch, loaded only between settle and strobe and held until the next strobe reloads it,
* so the bit outlasts the next discharge start that clears hit; pd and ped clear it
Xbclr  pd        ped      bit_clear_n vdda vssa arb_nor2
Xset   settle    strobe_n win1    bit_set_n   vdda vssa arb_nand3
Xrst   settle    strobe_n win2    bit_reset_n vdda vssa arb_nand3
Xba    bit_set_n bit_n    ba      vdda vssa arb_nand2
Xbb    bit_clear_n bit_reset_n ba bit_n vdda vssa arb_nand3

* outputs
Xob    bit_n     bit      vdda vssa arb_buf
* hit follows the strobe by three gates, after the bit and role latches have captured
Xoh1   strobe_n  hd1      vdda vssa arb_inv
Xoh2   hd1       hd2      vdda vssa arb_inv
Xoh    hd2       hit      vdda vssa arb_buf
Xos    strobe_n  strobe   vdda vssa arb_buf

* wire loads (estimated, dropped once drawn)
Cw_q1      q1       vssa 0.5f
Cw_q2      q2       vssa 0.5f
Cw_ramp    ramp     vssa 1f
Cw_strobe  strobe_n vssa 1f
.ends
