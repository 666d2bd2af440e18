* time_amp_fixture.inc   the time amplifier between its bench drivers and comparators
* Shared by time_amp.sp (one run of residues) and gain_search.sp (the gain trim search).
* The trim inputs come from VT0 to VT3, which the search alters; the .param tgb0 to tgb3
* set their first values.

*------------------------------------------------------------- bench drivers
.subckt tb_inv a y vdd vss wn=1 wp=2
XMN  y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tb_drive src y vdd vss
RS   src a 1k
X1   a   b vdd vss tb_inv wn=1 wp=2
X2   b   y vdd vss tb_inv wn=2 wp=4
.ends

*------------------------------------------------------------- supply, bias and trim
VDD   vdd  0 {vdd}
XBIAS vdd 0 pd ibta ibm ibr ibd iba vrst vthm vthr bias_ref
XLD   ibd ibd 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XLA   iba iba 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
VT0   t0_s 0 {tgb0*vdd}
VT1   t1_s 0 {tgb1*vdd}
VT2   t2_s 0 {tgb2*vdd}
VT3   t3_s 0 {tgb3*vdd}
RT0   t0_s tg0 1k
RT1   t1_s tg1 1k
RT2   t2_s tg2 1k
RT3   t3_s tg3 1k

*------------------------------------------------------------- control inputs, through two inverters each
VPD   pd_s   0 0
Xd1   pd_s   pd      vdd 0 tb_drive
Xd2   ped_s  ped     vdd 0 tb_drive
Xd3   arm_s  arm     vdd 0 tb_drive
Xd4   disb_s dis_b   vdd 0 tb_drive
Xd5   go_s   start_r vdd 0 tb_drive
Xd6   go_s   start_m vdd 0 tb_drive
Xd7   stb_s  strobe  vdd 0 tb_drive
Xd8   bit_s  bit     vdd 0 tb_drive
Xd9   lead_s lead    vdd 0 tb_drive
Xd10  lag_s  lag     vdd 0 tb_drive

*------------------------------------------------------------- amplifier and its comparators
XTA   vdd 0 pd ibta vrst tg0 tg1 tg2 tg3 lead lag start_m start_r
+     dis_b ped arm strobe bit cmpm cmpr vcm vcr hold time_amp
XCM   vdd 0 pd hold ibm vthm vcm cmpm comparator
XCR   vdd 0 pd hold ibr vthr vcr cmpr comparator

* next stage, delay-cell and latch inputs
CLM   cmpm 0 20f
CLR   cmpr 0 20f
