*-------------------------------------------------------------------
* time_amp.spice   dual-slope time amplifier with two capacitor pairs
*-------------------------------------------------------------------
.subckt time_amp vdda vssa pd ib_ta vrst tg0 tg1 tg2 tg3 lead lag start_m start_r sel_b
+ strobe ped_a ped_b ped_m cmp_m cmp_r vcm vcr

*-------------------------------------------------------------------
* power-down complement
*-------------------------------------------------------------------
XI1   pd pdb                                   vdda vssa ta_inv

*-------------------------------------------------------------------
* bias
*-------------------------------------------------------------------
XM1   ib_ta  ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=8     L=2    ad=2.32   as=2.32   pd=16.58  ps=16.58    $ 10 uA diode, same density as the discharge mirror
XM2   ib_ta  pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ mirror gates to rail in pd
XM3   vbp    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=8     L=2    ad=2.32   as=2.32   pd=16.58  ps=16.58    $ 10 uA into the charge-source diode
XM4   n4     vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=5     L=0.5  ad=1.45   as=1.45   pd=10.58  ps=10.58    $ 1/16 of the charge source
XM4C  vbp    vbpc   n4     vdda sky130_fd_pr__pfet_01v8     W=2.5   L=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58     $ 1/16 of a leg, so XM4 sees the drain voltage of XM9
XM5   vbpc   vbpc   vdda   vdda sky130_fd_pr__pfet_01v8     W=2.1   L=0.5  ad=0.609  as=0.609  pd=4.78   ps=4.78      $ narrow diode sets the cascode gate a Vds below
XM6   vbpc   ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=40    L=2    ad=11.6   as=11.6   pd=80.58  ps=80.58    $ five times the reference, so the bias recovers in the wake count
XM7   vbp    pdb    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ source off in pd
XM8   vbpc   pdb    vdda   vdda sky130_fd_pr__pfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42

*-------------------------------------------------------------------
* charge source and switched cascode legs
*-------------------------------------------------------------------
XM9   ncs1   vbp    vdda   vdda sky130_fd_pr__pfet_01v8     W=80    L=0.5  ad=23.2   as=23.2   pd=160.58 ps=160.58   $ 160 uA at gm/ID 10
XM10  ca     gla    ncs1   vdda sky130_fd_pr__pfet_01v8     W=40    L=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58    $ 0.12 V of Vov leaves 0.3 V of swing above vrst
XM11  cra    glra   ncs1   vdda sky130_fd_pr__pfet_01v8     W=40    L=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
XM12  cb     glb    ncs1   vdda sky130_fd_pr__pfet_01v8     W=40    L=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
XM13  crb    glrb   ncs1   vdda sky130_fd_pr__pfet_01v8     W=40    L=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
XM14  dump   gld    ncs1   vdda sky130_fd_pr__pfet_01v8     W=40    L=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
XC5   vbpc   vdda   sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                                              $ 1 pF takes the leg gate charge
XM18  dump   dump   vssa   vssa sky130_fd_pr__nfet_01v8     W=4     L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58     $ holds the dump near the reset level

*-------------------------------------------------------------------
* capacitors
*-------------------------------------------------------------------
XC1   ca     vssa   sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85  $ 0.2 pF, main A
XC2   cra    vssa   sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85  $ replica A
XC3   cb     vssa   sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85  $ main B
XC4   crb    vssa   sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85  $ replica B

* reset from vrst, main and replica together
XT1   vrst ca rsa rsab                         vdda vssa ta_tg wn=4 wp=4
XT2   vrst cra rsa rsab                        vdda vssa ta_tg wn=4 wp=4
XT3   vrst cb rsb rsbb                         vdda vssa ta_tg wn=4 wp=4
XT4   vrst crb rsb rsbb                        vdda vssa ta_tg wn=4 wp=4

* held at vssa in pd
XM19  ca     pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42     $ L=0.5 for low leakage while awake
XM20  cra    pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM21  cb     pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM22  crb    pd     vssa   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.122  as=0.122  pd=1.42   ps=1.42

*-------------------------------------------------------------------
* discharge mirror, main slice
*-------------------------------------------------------------------
XI43  tg0 tgn0                                 vdda vssa ta_inv
XI44  tg1 tgn1                                 vdda vssa ta_inv
XI45  tg2 tgn2                                 vdda vssa ta_inv
XI46  tg3 tgn3                                 vdda vssa ta_inv
XM30  nsm    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=46.3  L=2    ad=13.427 as=13.427 pd=93.18  ps=93.18     $ share of the scaled discharge below the trim legs
XM31  ml0    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.48  L=2    ad=0.1392 as=0.1392 pd=1.54   ps=1.54         $ trim legs, binary from 0.96 % of 80 uA
XM32  ml1    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.96  L=2    ad=0.2784 as=0.2784 pd=2.5    ps=2.5    
XM33  ml2    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=1.92  L=2    ad=0.5568 as=0.5568 pd=4.42   ps=4.42   
XM34  ml3    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=3.83  L=2    ad=1.1107 as=1.1107 pd=8.24   ps=8.24   
XM35  ml0    tg0    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ drop negligible at a few uA
XM36  ml1    tg1    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM37  ml2    tg2    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM38  ml3    tg3    nsm    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM42  ml0    tgn0   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42     $ unused leg to vdda, keeps it saturated
XM43  ml1    tgn1   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM44  ml2    tgn2   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM45  ml3    tgn3   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM39  ca     dma    nsm    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58     $ saturated above 0.9 V, shields the mirror
XM40  cb     dmb    nsm    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XM41  vdda   dmd    nsm    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58     $ dump keeps the mirror saturated

*-------------------------------------------------------------------
* discharge mirror, replica slice
*-------------------------------------------------------------------
XM50  nsr    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=46.3  L=2    ad=13.427 as=13.427 pd=93.18  ps=93.18  
XM51  rl0    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.48  L=2    ad=0.1392 as=0.1392 pd=1.54   ps=1.54   
XM52  rl1    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=0.96  L=2    ad=0.2784 as=0.2784 pd=2.5    ps=2.5    
XM53  rl2    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=1.92  L=2    ad=0.5568 as=0.5568 pd=4.42   ps=4.42   
XM54  rl3    ib_ta  vssa   vssa sky130_fd_pr__nfet_01v8     W=3.83  L=2    ad=1.1107 as=1.1107 pd=8.24   ps=8.24   
XM55  rl0    tg0    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM56  rl1    tg1    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM57  rl2    tg2    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM58  rl3    tg3    nsr    vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM62  rl0    tgn0   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM63  rl1    tgn1   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM64  rl2    tgn2   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM65  rl3    tgn3   vdda   vssa sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.122  as=0.122  pd=1.42   ps=1.42
XM59  cra    dra    nsr    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XM60  crb    drb    nsr    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XM61  vdda   drd    nsr    vssa sky130_fd_pr__nfet_01v8     W=2     L=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

*-------------------------------------------------------------------
* discharge latches
*-------------------------------------------------------------------
XL1   cmp_m pd qmb qm                          vdda vssa ta_nor3
XL2   start_m qm qmb                           vdda vssa ta_nor2
XL3   cmp_r pd qrb qr                          vdda vssa ta_nor3
XL4   start_r qr qrb                           vdda vssa ta_nor2

* discharge steering
XI2   sel_b sbn                                vdda vssa ta_inv
XG1   qmb sel_b dma                            vdda vssa ta_nor2 wn=0.84 wp=1.68
XG2   qmb sbn dmb                              vdda vssa ta_nor2 wn=0.84 wp=1.68
XI3   qm dmd                                   vdda vssa ta_inv wn=0.84 wp=1.68
XG3   qrb sel_b dra                            vdda vssa ta_nor2 wn=0.84 wp=1.68
XG4   qrb sbn drb                              vdda vssa ta_nor2 wn=0.84 wp=1.68
XI4   qr drd                                   vdda vssa ta_inv wn=0.84 wp=1.68

*-------------------------------------------------------------------
* pedestal controller
*-------------------------------------------------------------------
XG5   strobe ped_a pn1                         vdda vssa ta_nor2
XG6   ped_b ped_m pn2                          vdda vssa ta_nor2
XG7   pn1 pn2 pp                               vdda vssa ta_nand2
XI5   pp ppn                                   vdda vssa ta_inv

* reset and pedestal delays
XD1   pp pd1                                   vdda vssa ta_inv wn=0.42 wp=0.84 l=0.5
XD2   pd1 pd2                                  vdda vssa ta_inv wn=0.42 wp=0.84 l=0.5
XD3   pd2 pd3                                  vdda vssa ta_inv wn=0.42 wp=0.84 l=0.25
XD4   pd3 pd4                                  vdda vssa ta_inv wn=0.42 wp=0.84 l=0.25
XI6   pd4 d6n                                  vdda vssa ta_inv
XG8   ppn pd2 rp                               vdda vssa ta_nor2
XG9   pp pd4 pen                               vdda vssa ta_nand2
XI39  pen pea                                  vdda vssa ta_inv wn=2 wp=4
XI40  pen peb                                  vdda vssa ta_inv wn=2 wp=4
XG10  ppn d6n pm                               vdda vssa ta_nand2
XI7   pm pmn                                   vdda vssa ta_inv

* target and reset selection
XG11  strobe sbn sa1                           vdda vssa ta_nand2
XI8   ped_a pan                                vdda vssa ta_inv
XG12  sa1 pan ka                               vdda vssa ta_nand2
XG13  strobe sel_b sb1                         vdda vssa ta_nand2
XI9   ped_b pbn                                vdda vssa ta_inv
XG14  sb1 pbn kb                               vdda vssa ta_nand2
XG15  pp ka sran                               vdda vssa ta_nand2
XI10  sran sra                                 vdda vssa ta_inv
XG16  pp kb srbn                               vdda vssa ta_nand2
XI11  srbn srb                                 vdda vssa ta_inv
XG17  pp ped_m u1                              vdda vssa ta_nand2
XG18  pmn sel_b u2                             vdda vssa ta_nand2
XG19  u1 u2 sa                                 vdda vssa ta_nand2
XG20  pm sel_b sb                              vdda vssa ta_nor2
XG21  rp ka rsab                               vdda vssa ta_nand2 wn=0.84 wp=0.84
XI12  rsab rsa                                 vdda vssa ta_inv wn=0.84 wp=1.68
XG22  rp kb rsbb                               vdda vssa ta_nand2 wn=0.84 wp=0.84
XI13  rsbb rsb                                 vdda vssa ta_inv wn=0.84 wp=1.68

*-------------------------------------------------------------------
* window
*-------------------------------------------------------------------
* input muxes, matched
XT5   lead wa pmn pm                           vdda vssa ta_tgl
XT6   pea wa pm pmn                             vdda vssa ta_tgl
XT7   lag wb pmn pm                            vdda vssa ta_tgl
XT8   peb wb pm pmn                             vdda vssa ta_tgl
XI14  wa ia                                    vdda vssa ta_inv wn=4 wp=8
XI15  wb ib                                    vdda vssa ta_inv wn=4 wp=8

* first edge opens, later edge closes Tp after
XG23  ia ib or                                 vdda vssa ta_nand2s wn=0.42 wp=4
XI41  or orn                                   vdda vssa ta_inv wn=0.42 wp=0.84
XI42  orn o                                    vdda vssa ta_inv wn=2 wp=4
XG24  ia ib both                               vdda vssa ta_nor2s wn=0.42 wp=4
XD20  both tp1                                 vdda vssa ta_inv wn=0.42 wp=0.84 l=0.5
XD21  tp1 tp2                                  vdda vssa ta_inv wn=0.42 wp=0.84 l=0.5
XD22  tp2 tp3                                  vdda vssa ta_inv wn=0.42 wp=0.84 l=0.5
XD23  tp3 dl                                   vdda vssa ta_inv wn=0.42 wp=0.84 l=0.5
XI16  o on1                                    vdda vssa ta_inv wn=1 wp=2
XI17  on1 on2                                  vdda vssa ta_inv
XI18  on2 rc                                   vdda vssa ta_inv
XL5   rc qcb qc                                vdda vssa ta_nor2
XL6   dl qc qcb                                vdda vssa ta_nor2
XG31  on1 qc w                                 vdda vssa ta_nor2 wn=2 wp=4

* leg gate drivers, low rail at the cascode bias
XG25  w sa gan                                 vdda vssa ta_nand2 wn=1.5 wp=1.5
XI21  gan gae                                  vdda vssa ta_inv wn=2 wp=4
XS1   gae gla                                  vdda vbpc vssa ta_sinv
XG26  w sra gran                               vdda vssa ta_nand2 wn=1.5 wp=1.5
XI23  gran grae                                vdda vssa ta_inv wn=2 wp=4
XS2   grae glra                                vdda vbpc vssa ta_sinv
XG27  w sb gbn                                 vdda vssa ta_nand2 wn=1.5 wp=1.5
XI25  gbn gbe                                  vdda vssa ta_inv wn=2 wp=4
XS3   gbe glb                                  vdda vbpc vssa ta_sinv
XG28  w srb grbn                               vdda vssa ta_nand2 wn=1.5 wp=1.5
XI27  grbn grbe                                vdda vssa ta_inv wn=2 wp=4
XS4   grbe glrb                                vdda vbpc vssa ta_sinv
XI29  w wn                                     vdda vssa ta_inv wn=2 wp=4
XS5   wn gld                                   vdda vbpc vssa ta_sinv

*-------------------------------------------------------------------
* comparator input muxes, break before make
*-------------------------------------------------------------------
XI33  sel_b sd1                                vdda vssa ta_inv
XI34  sd1 sd2                                  vdda vssa ta_inv
XI35  sd2 sd3                                  vdda vssa ta_inv
XI36  sd3 sd4                                  vdda vssa ta_inv
XG29  sel_b sd4 mbn                            vdda vssa ta_nand2
XI37  mbn mb                                   vdda vssa ta_inv
XG30  sel_b sd4 ma                             vdda vssa ta_nor2
XI38  ma man                                   vdda vssa ta_inv
XT9   ca vcm ma man                            vdda vssa ta_tgl
XT10  cb vcm mb mbn                            vdda vssa ta_tgl
XT11  cra vcr ma man                           vdda vssa ta_tgl
XT12  crb vcr mb mbn                           vdda vssa ta_tgl

*-------------------------------------------------------------------
* wire loads (estimated, dropped once drawn)
*-------------------------------------------------------------------
Cw_ncs1   ncs1  vssa  4f
Cw_ca     ca    vssa  3f
Cw_cra    cra   vssa  3f
Cw_cb     cb    vssa  3f
Cw_crb    crb   vssa  3f
Cw_vcm    vcm   vssa  5f
Cw_vcr    vcr   vssa  5f
Cw_nsm    nsm   vssa  3f
Cw_nsr    nsr   vssa  3f
Cw_wa     wa    vssa  2f
Cw_wb     wb    vssa  2f
Cw_o      o     vssa  2f
Cw_w      w     vssa  2f
.ends time_amp

*-------------------------------------------------------------------
* ta_inv   static inverter
*-------------------------------------------------------------------
.subckt ta_inv in out vdda vssa wn=0.42 wp=0.84 l=0.15
XMN  out in vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_inv

*-------------------------------------------------------------------
* ta_dinv   long-channel delay inverter
*-------------------------------------------------------------------
.subckt ta_dinv in out vdda vssa
XMN  out in vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=[0.5, 0.5, 0.25, 0.25] ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=[0.5, 0.5, 0.25, 0.25] ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ta_dinv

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
* ta_nand2s   nand with both stack orders, equal delay from either input
*-------------------------------------------------------------------
.subckt ta_nand2s a b out vdda vssa wn=0.84 wp=0.84
XMN1 out a  n1   vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1  b  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 out b  n2   vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN4 n2  a  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 out a  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 out b  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_nand2s

*-------------------------------------------------------------------
* ta_nor2s   nor with both stack orders, equal delay from either input
*-------------------------------------------------------------------
.subckt ta_nor2s a b out vdda vssa wn=0.42 wp=0.84
XMN1 out a  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 out b  vssa vssa sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 n1  a  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 out b  n1   vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 n2  b  vdda vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP4 out a  n2   vdda sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_nor2s

*-------------------------------------------------------------------
* ta_tg   low-threshold transmission gate for analog levels
*-------------------------------------------------------------------
.subckt ta_tg a b en enb vdda vssa wn=1 wp=1
XMN  a en  b vssa sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  a enb b vdda sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ta_tg

*-------------------------------------------------------------------
* ta_tgl   transmission gate for logic edges
*-------------------------------------------------------------------
.subckt ta_tgl a b en enb vdda vssa
XMN  a en  b vssa sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP  a enb b vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ta_tgl

*-------------------------------------------------------------------
* ta_sinv   leg gate driver between vdda and the cascode bias
*-------------------------------------------------------------------
.subckt ta_sinv in out vdda vlow vssa
XMN  out in vlow vssa sky130_fd_pr__nfet_01v8 W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP  out in vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends ta_sinv

