time_amp residues in, C - R out, cycle after cycle on alternating pairs

*------------------------------------------------------------- models, cells and stimulus
* signoff.inc names the corner's models and the cells. stimulus.inc holds the trim code, the
* PWL sources of the control inputs and residue edges, and, in .control, ncycles, tfirst,
* period, tstop and tmax. Cycle k integrates its residue in pair B (k even) or A (k odd),
* toggles dis_b at tfirst + k period and discharges that pair 0.6 ns later.
.include signoff.inc
.include stimulus.inc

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

.control
set num_threads=1
save vdd cmpm cmpr vrst vthm vthr start_r
tran 1p $tstop 0 $tmax
meas tran vdd_v find v(vdd) at=0.1n
let level = 0.5*vdd_v
let tlev = $tfirst - 0.5e-9
meas tran vrst_v avg v(vrst) from=$&tlev to=$tfirst
meas tran vthm_v avg v(vthm) from=$&tlev to=$tfirst
meas tran vthr_v avg v(vthr) from=$&tlev to=$tfirst
echo "levels $&vrst_v $&vthm_v $&vthr_v"
* the pedestal, discharged from the first go pulse before cycle 0
let tped = $tfirst - $period + 0.1e-9
meas tran tr_p when v(cmpr)=$&level rise=1 td=$&tped
meas tran tc_p when v(cmpm)=$&level rise=1 td=$&tped
let ped_ps = (tc_p - tr_p)*1e12
echo "pedestal $&ped_ps"
let k = 0
while k < $ncycles
  let tb = $tfirst + k*$period
  let tg = tb + 0.6e-9
  meas tran tgo when v(start_r)=$&level rise=1 td=$&tb
  meas tran tr when v(cmpr)=$&level rise=1 td=$&tb
  meas tran tc when v(cmpm)=$&level rise=1 td=$&tb
  let cr_ps = (tc - tr)*1e12
  let rep_ps = (tr - tgo)*1e12
  echo "cycle $&k $&cr_ps $&rep_ps"
  let k = k + 1
end
.endc
.end
