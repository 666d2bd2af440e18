sequencer RTL in d_cosim, one conversion with kit output buffers

* supply
VDD   vdd 0 {vdd}

* clock, reset and core answers through 50 ohm
* Six strobes 2 ns apart, the sixth held as the core holds it with run low.
VCLK  clk_s 0 PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
VRST  rst_s 0 PWL(0 0 9n 0 9.1n {vdd})
VPD   pd_s  0 0
VHIT  hit_s 0 PWL(0 0
+     151n 0 151.05n {vdd} 151.45n {vdd} 151.5n 0
+     153n 0 153.05n {vdd} 153.45n {vdd} 153.5n 0
+     155n 0 155.05n {vdd} 155.45n {vdd} 155.5n 0
+     157n 0 157.05n {vdd} 157.45n {vdd} 157.5n 0
+     159n 0 159.05n {vdd} 159.45n {vdd} 159.5n 0
+     161n 0 161.05n {vdd} 171n {vdd} 171.05n 0
+     )
VBIT  bit_s 0 PWL(0 0 150.8n 0 150.85n {vdd} 152.8n {vdd} 152.85n 0)
RCLK  clk_s clk   50
RRST  rst_s rst_n 50
RPD   pd_s  pd_in 50
RHIT  hit_s hit   50
RBIT  bit_s bit   50

* ---------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------
* d_cosim steps Icarus in whole ticks, so rtl/sequencer.sv carries a 1 ps
* precision. The d_cosim delay stands in for the flops' clock-to-output delay.
.model seq_rtl  d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=400p
.model seq_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out  dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

aseq_in  [clk rst_n pd_in hit bit] [clk_d rst_n_d pd_in_d hit_d bit_d] seq_in
aseq     [clk_d rst_n_d pd_in_d hit_d bit_d]
+        [pd_d arm_d run_d ped_d
+         code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d] seq_rtl
aseq_out [pd_d arm_d run_d ped_d
+         code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d]
+        [pd_a arm_a run_a ped_a
+         code5_a code4_a code3_a code2_a code1_a code0_a done_a ready_a] seq_out

* output buffers
XBPD  pd_a    0 0 vdd vdd pd    sky130_fd_sc_hd__buf_2
XBARM arm_a   0 0 vdd vdd arm   sky130_fd_sc_hd__buf_2
XBRN  run_a   0 0 vdd vdd run   sky130_fd_sc_hd__buf_2
XBPE  ped_a   0 0 vdd vdd ped   sky130_fd_sc_hd__buf_2
XBC0  code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
XBC1  code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
XBC2  code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
XBC3  code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
XBC4  code4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
XBC5  code5_a 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
XBDN  done_a  0 0 vdd vdd done  sky130_fd_sc_hd__buf_2
XBRD  ready_a 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2

* loads, about the core's gates
CPD   pd    0 50f
CARM  arm   0 20f
CRUN  run   0 20f
CPE   ped   0 20f
CDN   done  0 10f
CRD   ready 0 10f

.control
set num_threads=1
save vdd clk hit pd arm run ped ready done code0 code1 code2 code3 code4 code5
tran 10p 200n
meas tran pd_fall    when v(pd)=vdd/2    fall=1
meas tran ped_rise   when v(ped)=vdd/2   rise=1
meas tran arm_rise   when v(arm)=vdd/2   rise=1
meas tran ready_rise when v(ready)=vdd/2 rise=1
meas tran ped_fall   when v(ped)=vdd/2   fall=1
meas tran ped_again  when v(ped)=vdd/2   rise=2
meas tran run_rise   when v(run)=vdd/2   rise=1
meas tran run_fall   when v(run)=vdd/2   fall=1
meas tran ready_fall when v(ready)=vdd/2 fall=1
meas tran done_rise  when v(done)=vdd/2  rise=1
let hit_to_run_ps = (run_fall - 159n) * 1e12
let code = 0
let weight = 1
foreach index 0 1 2 3 4 5
  meas tran level_$index find v(code$index) at=199n
  let code = code + weight * (level_$index gt vdd[0]/2)
  let weight = weight * 2
end
let pd_fall_ns    = pd_fall * 1e9
let ped_rise_ns   = ped_rise * 1e9
let arm_rise_ns   = arm_rise * 1e9
let ready_rise_ns = ready_rise * 1e9
let ped_fall_ns   = ped_fall * 1e9
let ped_again_ns  = ped_again * 1e9
let run_rise_ns   = run_rise * 1e9
let ready_fall_ns = ready_fall * 1e9
let done_rise_ns  = done_rise * 1e9
echo "pd_fall_ns = $&pd_fall_ns"
echo "ped_rise_ns = $&ped_rise_ns"
echo "arm_rise_ns = $&arm_rise_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "ped_fall_ns = $&ped_fall_ns"
echo "run_rise_ns = $&run_rise_ns"
echo "hit_to_run_ps = $&hit_to_run_ps"
echo "ready_fall_ns = $&ready_fall_ns"
echo "ped_again_ns = $&ped_again_ns"
echo "done_rise_ns = $&done_rise_ns"
echo "code = $&code"
.endc
.end
