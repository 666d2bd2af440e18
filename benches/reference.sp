reference core, first-cycle residue at 160 ps for reference trim codes

*------------------------------------------------------------- models, cells and settings
* signoff.inc names the corner's models and the cells; cases.inc sets the reference codes,
* the gain code, the interval and tmax
.include signoff.inc
.include cases.inc

*------------------------------------------------------------- parameters
.param code  = 8
.param gain  = 8
.param tint  = 160p
.param tb0   = {code - 2*floor(code/2)}
.param tb1   = {floor(code/2) - 2*floor(code/4)}
.param tb2   = {floor(code/4) - 2*floor(code/8)}
.param tb3   = {floor(code/8) - 2*floor(code/16)}
.param gb0   = {gain - 2*floor(gain/2)}
.param gb1   = {floor(gain/2) - 2*floor(gain/4)}
.param gb2   = {floor(gain/4) - 2*floor(gain/8)}
.param gb3   = {floor(gain/8) - 2*floor(gain/16)}
.param tedge = 30p

* timeline: both pairs reset, arming pedestal, START and STOP
.param tarm  = 1n
.param tpde  = 2.5n
.param tst   = 3n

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

*------------------------------------------------------------- supply, bias and trims
VDD   vdd  0 {vdd}
XBIAS vdd 0 pd ibta ibm ibr ibd iba vrst vthm vthr bias_ref
VG0   g0_s 0 {gb0*vdd}
VG1   g1_s 0 {gb1*vdd}
VG2   g2_s 0 {gb2*vdd}
VG3   g3_s 0 {gb3*vdd}
VT0   t0_s 0 {tb0*vdd}
VT1   t1_s 0 {tb1*vdd}
VT2   t2_s 0 {tb2*vdd}
VT3   t3_s 0 {tb3*vdd}
RG0   g0_s tg0 1k
RG1   g1_s tg1 1k
RG2   g2_s tg2 1k
RG3   g3_s tg3 1k
RT0   t0_s tt0 1k
RT1   t1_s tt1 1k
RT2   t2_s tt2 1k
RT3   t3_s tt3 1k

*------------------------------------------------------------- sequencer levels and interval
VPD   pd_s    0 0
VPED  ped_s   0 pwl(0 {vdd} {tpde} {vdd} {tpde+tedge} 0)
VARM  arm_s   0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd})
VDA   dis_a_s 0 0
VDB   dis_b_s 0 0
VSTA  sta_s   0 pwl(0 0 {tst} 0 {tst+tedge} {vdd} {tst+1n} {vdd} {tst+1n+tedge} 0)
VSTO  sto_s   0 pwl(0 0 {tst+tint} 0 {tst+tint+tedge} {vdd} {tst+tint+1n} {vdd} {tst+tint+1n+tedge} 0)
Xd1   pd_s    pd    vdd 0 tb_drive
Xd2   ped_s   ped   vdd 0 tb_drive
Xd3   arm_s   arm   vdd 0 tb_drive
Xd4   dis_a_s dis_a vdd 0 tb_drive
Xd5   dis_b_s dis_b vdd 0 tb_drive
RSTA  sta_s   start 50
RSTO  sto_s   stop  50

*------------------------------------------------------------- core
XTA   vdd 0 pd ibta vrst tg0 tg1 tg2 tg3 lead lag start_m start_r
+     dis_b ped arm strobe bit cmpm cmpr vcm vcr hold time_amp
XCM   vdd 0 pd hold ibm vthm vcm cmpm comparator
XCR   vdd 0 pd hold ibr vthr vcr cmpr comparator
XARB  vdd 0 pd ped lead_a lag_a clr bit hit strobe arbiter
XDLY  vdd 0 pd ibd tt0 tt1 tt2 tt3 cmpr cmpm start stop arm ped hit dis_a dis_b
+     lead lag lead_a lag_a start_r start_m clr tref_delay

* next stage, the sequencer's input buffers
CLH   hit 0 5f
CLB   bit 0 5f

.control
set num_threads=1
save lead lag cmpr cmpm start stop
foreach code_value $codes
  alterparam code = $code_value
  alterparam gain = $gain
  alterparam tint = $tint
  reset
  tran 1p 6n 0 $tmax
  meas tran vdd_v find v(vdd) at=0.1n
  let level = 0.5*vdd_v
  meas tran t_start when v(start)=$&level rise=1 td=2.8n
  meas tran t_stop  when v(stop)=$&level rise=1 td=2.8n
  meas tran t_r     when v(cmpr)=$&level rise=1 td=2.8n
  meas tran t_c     when v(cmpm)=$&level rise=1 td=2.8n
  meas tran t_lead  when v(lead)=$&level rise=1 td=2.8n
  meas tran t_lag   when v(lag)=$&level rise=1 td=2.8n
  let interval_ps = (t_stop - t_start)*1e12
  let first_ps    = (t_c - t_r)*1e12
  let residue_ps  = (t_lag - t_lead)*1e12
  echo "code $code_value $&interval_ps $&first_ps $&residue_ps"
  destroy all
end
.endc
.end
