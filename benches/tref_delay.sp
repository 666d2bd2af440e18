tref_delay reference delay over the trim codes and start skew

*------------------------------------------------------------- parameters
.param code  = 0
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2) - 2*floor(code/4)}
.param bit2  = {floor(code/4) - 2*floor(code/8)}
.param bit3  = {floor(code/8) - 2*floor(code/16)}
.param tedge  = 3.3n
.param tstart = 1.5n

*------------------------------------------------------------- edge buffers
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
VDD   vdd   0 {vdd}
IB    vdd   ib_dly 10u
VT0   t0_s  0 {bit0*vdd}
VT1   t1_s  0 {bit1*vdd}
VT2   t2_s  0 {bit2*vdd}
VT3   t3_s  0 {bit3*vdd}
RT0   t0_s  tt0 1k
RT1   t1_s  tt1 1k
RT2   t2_s  tt2 1k
RT3   t3_s  tt3 1k

*------------------------------------------------------------- inputs
* A first pair of edges lets the ramp source go idle, as the previous cycle leaves it, and
* START then steers it 1.8 ns before r, as the first cycle of a conversion does.
VPD   pd_s    0 0
VR    r_s     0 pwl(0 0 0.3n 0 0.33n {vdd} 1n {vdd} 1.03n 0 {tedge}  0 {tedge+30p}  {vdd})
VC    c_s     0 pwl(0 0 0.3n 0 0.33n {vdd} 1n {vdd} 1.03n 0 {tedge}  0 {tedge+30p}  {vdd})
VST   start_s 0 pwl(0 0 {tstart} 0 {tstart+30p} {vdd})
VSP   stop_s  0 pwl(0 0 {tstart} 0 {tstart+30p} {vdd})
VARM  arm_s   0 {vdd}
VPED  ped_s   0 0
VRUN  run_s   0 0
VSTB  stb_s   0 0
Xd1   pd_s    pd    vdd 0 tb_drive
Xd2   r_s     r     vdd 0 tb_drive
Xd3   c_s     c     vdd 0 tb_drive
Xd4   start_s start vdd 0 tb_drive
Xd5   stop_s  stop  vdd 0 tb_drive
Xd6   arm_s   arm   vdd 0 tb_drive
Xd10  ped_s   ped   vdd 0 tb_drive
Xd7   run_s   run    vdd 0 tb_drive
Xd8   stb_s   strobe vdd 0 tb_drive

*------------------------------------------------------------- device under test
Xdut  vdd 0 pd ib_dly tt0 tt1 tt2 tt3 r c start stop arm ped run strobe
+     lead lag lead_a lag_a start_r start_m clr dis_b tref_delay
CLL   lead    0 15f
CLG   lag     0 15f
CLLA  lead_a  0 10f
CLGA  lag_a   0 10f
CSR   start_r 0 10f
CSM   start_m 0 10f
CCL   clr     0 10f
CDB   dis_b   0 30f

.control
set num_threads=1
save r c lead lag start start_r start_m vdd
let delays = vector(16)
let code = 0

* delay at every trim code
while code < 16
  alterparam code = $&code
  reset
  tran 1p 4.6n
  meas tran supply  find v(vdd) at=0.5n
  let half = 0.5*supply
  meas tran t_r    when v(r)=$&half    rise=1 td=1.2n
  meas tran t_c    when v(c)=$&half    rise=1 td=1.2n
  meas tran t_lead when v(lead)=$&half rise=1 td=1.2n
  meas tran t_lag  when v(lag)=$&half  rise=1 td=1.2n
  meas tran t_sr   when v(start_r)=$&half rise=1 td=1.2n
  meas tran t_sm   when v(start_m)=$&half rise=1 td=1.2n
  let delay = ((t_lead - t_r) - (t_lag - t_c))*1e12
  let skew  = (t_sm - t_sr)*1e12
  set delay_value = "$&delay"
  set skew_value  = "$&skew"
  setplot const
  let delays[code] = $delay_value
  destroy all
  let code = code + 1
end

let delay0_ps  = delays[0]
let delay15_ps = delays[15]
let steps      = abs(delays[1,15] - delays[0,14])
let step_max_ps = vecmax(steps)
let start_skew_ps = $skew_value
echo "delay0_ps = $&delay0_ps"
echo "delay15_ps = $&delay15_ps"

* every code, for the reference trim search
let delay1_ps = delays[1]
echo "delay1_ps = $&delay1_ps"
let delay2_ps = delays[2]
echo "delay2_ps = $&delay2_ps"
let delay3_ps = delays[3]
echo "delay3_ps = $&delay3_ps"
let delay4_ps = delays[4]
echo "delay4_ps = $&delay4_ps"
let delay5_ps = delays[5]
echo "delay5_ps = $&delay5_ps"
let delay6_ps = delays[6]
echo "delay6_ps = $&delay6_ps"
let delay7_ps = delays[7]
echo "delay7_ps = $&delay7_ps"
let delay8_ps = delays[8]
echo "delay8_ps = $&delay8_ps"
let delay9_ps = delays[9]
echo "delay9_ps = $&delay9_ps"
let delay10_ps = delays[10]
echo "delay10_ps = $&delay10_ps"
let delay11_ps = delays[11]
echo "delay11_ps = $&delay11_ps"
let delay12_ps = delays[12]
echo "delay12_ps = $&delay12_ps"
let delay13_ps = delays[13]
echo "delay13_ps = $&delay13_ps"
let delay14_ps = delays[14]
echo "delay14_ps = $&delay14_ps"
echo "step_max_ps = $&step_max_ps"
echo "start_skew_ps = $&start_skew_ps"
.endc
.end
