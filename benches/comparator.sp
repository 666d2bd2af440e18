comparator delay against start level, recovery, kick-back and supply current

*------------------------------------------------------------- parameters
* The supply picks the corner's discharge slope (V/ns) and the current that
* bias_ref delivers into a comparator diode there (bias bench). The fresh
* capacitor starts its discharge 2 ns after the switch, because this
* comparator needs up to 1.5 ns to recover at ss.
.param rate   = {vdd < 1.7 ? 0.22 : (vdd < 1.9 ? 0.40 : 0.68)}
.param vref   = 0.6
.param gap    = 6m
.param level  = 0.1
.param lprev  = 0.1
.param hold   = 2n
.param below  = 0.15
.param powerdown = 0
.param ibias  = {vdd < 1.7 ? 6.8u : (vdd < 1.9 ? 9.9u : 14.1u)}
.param side   = 6.9
.param wcap   = {side + m3_dw*1e6 + tol_m3*1e6}
.param cnode  = {camimc*wcap*wcap + cpmimc*4*wcap + 20f}
.param idis   = {rate*1e9*cnode}
.param ta     = 0.3n
.param tas    = {ta + (lprev + below)/rate*1n}
.param tres   = {tas + 0.3n}
.param dwell  = 1.5n
.param tsw    = {tres + dwell}
.param tb     = {tsw + hold}
.param tbs    = {tb + (level + below)/rate*1n}
.param tend   = {tbs + 0.5n}

*------------------------------------------------------------- drivers
.subckt tb_inv a y vdd vss wn=1 wp=2
XMN  y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP  y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tb_drive src en enb vdd vss
RS   src a 1k
X1   a   b   vdd vss tb_inv wn=1 wp=2
X2   b   en  vdd vss tb_inv wn=1 wp=2
X3   en  enb vdd vss tb_inv wn=1 wp=2
.ends

.subckt tb_tg a b en enb vdd vss
XMN  a en  b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP  a enb b vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

*------------------------------------------------------------- supplies and levels
VDD   vdd    0 {vdd}
VDDA  vdda   0 {vdd}
IB    vdda   ib {ibias*(1 - powerdown)}
VTH   vth_s  0 {vref}
RTH   vth_s  vthf 5k
CTH   vthf   0 0.5p
VKTH  vthf   vth 0
VRST  vrst_s 0 {vref + gap}
RRST  vrst_s vrst 1k
CRST  vrst   0 1p

*------------------------------------------------------------- controls
VPD   pd_s   0 {powerdown*vdd}
VRS   rs_s   0 pwl(0 0 {tres} 0 {tres+30p} {vdd})
VMA   ma_s   0 pwl(0 {vdd} {tsw} {vdd} {tsw+30p} 0)
VMB   mb_s   0 pwl(0 0 {tsw+30p} 0 {tsw+60p} {vdd})
* the comparator clear, high over the dwell as the time amplifier's hold interval
VCC   cc_s   0 pwl(0 0 {tres} 0 {tres+30p} {vdd} {tsw} {vdd} {tsw+30p} 0)
VTB   tb_s   0 pwl(0 0 {tb} 0 {tb+1p} 1)
VTE   te_s   0 {tend}
Xdpd  pd_s   pd  pdn  vdd 0 tb_drive
Xdrs  rs_s   rs  rsn  vdd 0 tb_drive
Xdma  ma_s   ma  man  vdd 0 tb_drive
Xdmb  mb_s   mb  mbn  vdd 0 tb_drive
Xdcc  cc_s   clr clrn vdd 0 tb_drive

*------------------------------------------------------------- capacitors, discharge and mux
XCA   ca     0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XCB   cb     0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
CWA   ca     0 20f
CWB   cb     0 20f
IA    ca     0 pwl(0 0 {ta} 0 {ta+20p} {idis} {tas} {idis} {tas+20p} 0)
IBD   cb     0 pwl(0 0 {tb} 0 {tb+20p} {idis} {tbs} {idis} {tbs+20p} 0)
Xrst  vrst   ca  rs  rsn  vdd 0 tb_tg
Xmxa  ca     vm  ma  man  vdd 0 tb_tg
Xmxb  cb     vm  mb  mbn  vdd 0 tb_tg
VKICK vm     vin 0
CWM   vm     0 5f

* both capacitors start settled at their levels
.ic v(ca)={vref + lprev} v(cb)={vref + level}

*------------------------------------------------------------- device under test
Xdut  vdda 0 pd clr ib vth vin out comparator
CL    out    0 20f

.control
set num_threads=1
save vin vth out vdda vth_s rs_s mb tb_s te_s i(VDDA) i(VKICK) i(VKTH)
compose levels values 0.06 0.07 0.08 0.10 0.12 0.20 0.45
let delays = vector(7)
let index = 0

* delay at each start level
while index < 7
  let value = levels[index]
  alterparam level = $&value
  reset
  op
  let tstop = v(te_s)
  tran 1p $&tstop
  meas tran supply    find v(vdda) at=0.1n
  meas tran level_ref find v(vth_s) at=0.1n
  let half = 0.5*supply
  let low  = 0.1*supply
  let high = 0.9*supply
  meas tran t_b     when v(tb_s)=0.5 rise=1
  meas tran t_cross when v(vin)=$&level_ref fall=1 td=$&t_b
  meas tran t_out   when v(out)=$&half rise=1 td=$&t_b
  let delay = (t_out - t_cross)*1e12
  set delay_value = "$&delay"
  if index = 3
    meas tran i_cycle  avg i(VDDA) from=0.3n to=4.3n
    meas tran t_low    when v(out)=$&low rise=1 td=$&t_b
    meas tran t_high   when v(out)=$&high rise=1 td=$&t_b
    meas tran q_vin    integ i(VKICK) from=$&t_low to=$&t_high
    meas tran q_vth    integ i(VKTH) from=$&t_low to=$&t_high
    let current = -i_cycle*1e6
    let kick    = q_vin*1e15
    let kick_th = q_vth*1e15
    set current_value = "$&current"
    set kick_value    = "$&kick"
    set kick_th_value = "$&kick_th"
  end
  setplot const
  let delays[index] = $delay_value
  destroy all
  let index = index + 1
end

let delay_60mv_ps  = delays[0]
let delay_70mv_ps  = delays[1]
let delay_80mv_ps  = delays[2]
let delay_100mv_ps = delays[3]
let delay_120mv_ps = delays[4]
let delay_200mv_ps = delays[5]
let delay_450mv_ps = delays[6]
let spread_ps = vecmax(delays[2,6]) - vecmin(delays[2,6])
let change_ps = delays[4] - delays[0]
let current_ua  = $current_value
let kick_fc     = $kick_value
let kick_vth_fc = $kick_th_value
echo "delay_60mv_ps = $&delay_60mv_ps"
echo "delay_70mv_ps = $&delay_70mv_ps"
echo "delay_80mv_ps = $&delay_80mv_ps"
echo "delay_100mv_ps = $&delay_100mv_ps"
echo "delay_120mv_ps = $&delay_120mv_ps"
echo "delay_200mv_ps = $&delay_200mv_ps"
echo "delay_450mv_ps = $&delay_450mv_ps"
echo "spread_ps = $&spread_ps"
echo "change_ps = $&change_ps"
echo "current_ua = $&current_ua"
echo "kick_fc = $&kick_fc"
echo "kick_vth_fc = $&kick_vth_fc"

* out after the reset alone, no switch
alterparam level = 0.1
alterparam dwell = 20n
reset
tran 1p 10n
meas tran supply  find v(vdda) at=0.1n
meas tran out_end find v(out) at=10n
let half = 0.5*supply
if out_end < half
  meas tran t_res  when v(rs_s)=$&half rise=1
  meas tran t_fall when v(out)=$&half fall=1 td=$&t_res
  let recovery_reset_ns = (t_fall - t_res)*1e9
  echo "recovery_reset_ns = $&recovery_reset_ns"
else
  echo "out still high 8 ns after the reset alone"
end
destroy all

* out after the switch, lowest reset level and shortest dwell
alterparam dwell = 1n
alterparam gap = 4m
alterparam level = 0.06
alterparam hold = 10n
reset
tran 1p 6n
meas tran supply find v(vdda) at=0.1n
let half = 0.5*supply
meas tran t_make when v(mb)=$&half rise=1
meas tran out_make find v(out) at=$&t_make
if out_make < half
  let recovery_ps = 0
else
  meas tran t_fall when v(out)=$&half fall=1 td=$&t_make
  let recovery_ps = (t_fall - t_make)*1e12
end
echo "recovery_ps = $&recovery_ps"
destroy all

* power-down
alterparam gap = 6m
alterparam dwell = 1.5n
alterparam hold = 2n
alterparam powerdown = 1
reset
tran 10p 20n
meas tran i_off   avg i(VDDA) from=15n to=20n
meas tran out_off max v(out) from=15n to=20n
let off_ua = -i_off*1e6
let off_out_v = out_off
echo "off_ua = $&off_ua"
echo "off_out_v = $&off_out_v"
.endc
.end
