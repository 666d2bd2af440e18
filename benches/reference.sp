reference core, first-cycle residue at 160 ps for reference trim codes

*------------------------------------------------------------- models, cells and settings
* signoff.inc names the corner's models, the cells, the kit's standard cells and the top level;
* cases.inc sets the reference codes, the gain code, the interval and tmax. The core runs inside
* the top level, so that its wire loads and buffers set the delays as in the whole circuit.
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
* START waits 3.5 ns after the pedestal, because at ss_1v62_m40 the comparators need about 1 ns to
* leave the state that the reset level gave them while arming.
.param tarm  = 1n
.param tpde  = 2.5n
.param tst   = 6n

*------------------------------------------------------------- supplies and trims
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vdd}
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
VPD   s_pd    0 0
VPED  s_ped   0 pwl(0 {vdd} {tpde} {vdd} {tpde+tedge} 0)
VARM  s_arm   0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd})
VRUN  s_run   0 0
VSTA  sta_s   0 pwl(0 0 {tst} 0 {tst+tedge} {vdd} {tst+1n} {vdd} {tst+1n+tedge} 0)
VSTO  sto_s   0 pwl(0 0 {tst+tint} 0 {tst+tint+tedge} {vdd} {tst+tint+1n} {vdd} {tst+tint+1n+tedge} 0)
RSTA  sta_s   start 50
RSTO  sto_s   stop  50

*------------------------------------------------------------- macro
XTOP  vdda 0 vddd 0 s_pd s_arm s_run s_ped s_hit s_bit
+     start stop tg0 tg1 tg2 tg3 tt0 tt1 tt2 tt3 gasket_tof

* the sequencer's input pins
CLH   s_hit 0 5f
CLB   s_bit 0 5f

* The ramp-source enable starts cleared, as power-down leaves it. The operating point may
* pick either state, and a set enable spares the first ramp its 4 ps kick on the mirror gate.
.ic v(xtop.xdly.en)=0

.control
set num_threads=1
save xtop.lead xtop.lag xtop.cmp_r xtop.cmp_m start stop vdda
foreach code_value $codes
  alterparam code = $code_value
  alterparam gain = $gain
  alterparam tint = $tint
  reset
  tran 1p 11n 0 $tmax
  meas tran vdd_v find v(vdda) at=0.1n
  let level = 0.5*vdd_v
  meas tran t_start when v(start)=$&level rise=1 td=5.8n
  meas tran t_stop  when v(stop)=$&level rise=1 td=5.8n
  meas tran t_r     when v(xtop.cmp_r)=$&level rise=1 td=5.8n
  meas tran t_c     when v(xtop.cmp_m)=$&level rise=1 td=5.8n
  meas tran t_lead  when v(xtop.lead)=$&level rise=1 td=5.8n
  meas tran t_lag   when v(xtop.lag)=$&level rise=1 td=5.8n
  let interval_ps = (t_stop - t_start)*1e12
  let first_ps    = (t_c - t_r)*1e12
  let residue_ps  = (t_lag - t_lead)*1e12
  echo "code $code_value $&interval_ps $&first_ps $&residue_ps"
  destroy all
end
.endc
.end
