arbiter input-referred offset by bisection and strobe delay

*------------------------------------------------------------- parameters
.param dt    = 0
.param tedge = 1n
.param tfall = 2.4n
.param tclr  = 3.4n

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

*------------------------------------------------------------- supply and inputs
VDD   vdd  0 {vdd}
VPD   pd_s 0 0
VPED  ped  0 0                      $ no pedestal request: the bench judges a decision
VLD   lead_s  0 pwl(0 0 {tedge}    0 {tedge+30p}    {vdd} {tfall} {vdd} {tfall+30p} 0)
VLG   lag_s   0 pwl(0 0 {tedge+dt} 0 {tedge+dt+30p} {vdd} {tfall} {vdd} {tfall+30p} 0)
VCL   clr_s   0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0 {tclr} 0 {tclr+30p} {vdd})
Xdl   lead_s lead vdd 0 tb_drive
Xdg   lag_s  lag  vdd 0 tb_drive
Xdc   clr_s  clr  vdd 0 tb_drive
Xdp   pd_s   pd_b vdd 0 tb_inv
Xdq   pd_b   pd   vdd 0 tb_inv

*------------------------------------------------------------- device under test
Xdut  vdd 0 pd ped lead lag clr bit hit strobe arbiter
CLB   bit    0 10f
CLH   hit    0 10f
CLS   strobe 0 10f

.control
set num_threads=1
save lead lag bit hit strobe
let lo = -10e-12
let hi = 10e-12
let step = 0

* bisection on the source interval
while step < 12
  let mid = (lo + hi)/2
  alterparam dt = $&mid
  reset
  tran 1p 2.2n
  meas tran bit_end find v(bit) at=2.1n
  meas tran supply  find v(vdd) at=2.1n
  let bit_level = bit_end/supply
  set bit_value = "$&bit_level"
  setplot const
  if $bit_value > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end

* offset at the pins
let mid = (lo + hi)/2
alterparam dt = $&mid
reset
tran 1p 2.2n
meas tran supply find v(vdd) at=0.1n
let half = 0.5*supply
meas tran t_lead when v(lead)=$&half rise=1
meas tran t_lag  when v(lag)=$&half  rise=1
let offset_ps = (t_lag - t_lead)*1e12
echo "offset_ps = $&offset_ps"
destroy all

* strobe delay at a clear decision
alterparam dt = 20p
reset
tran 1p 2.2n
meas tran supply find v(vdd) at=0.1n
let half = 0.5*supply
meas tran t_later  when v(lag)=$&half    rise=1
meas tran t_strobe when v(strobe)=$&half rise=1
let strobe_delay_ps = (t_strobe - t_later)*1e12
echo "strobe_delay_ps = $&strobe_delay_ps"
.endc
.end
