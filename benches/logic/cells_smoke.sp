sequencer as kit cells, reset release and wake count

* The netlist is made by tdc/logic/synth.py.
.include $ROOT/build/logic/sequencer_cells.spice

* supply
VDD   vdd  0 {vdd}

* clock and controls through 50 ohm
VCLK  clk_s 0 PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
VRST  rst_s 0 PULSE(0 {vdd} 9n 100p 100p 1u 2u)
VPD   pd_s  0 0
VHIT  hit_s 0 0
VBIT  bit_s 0 0
RCLK  clk_s clk 50
RRST  rst_s rst_n 50
RPD   pd_s  pd_in 50
RHIT  hit_s hit 50
RBIT  bit_s bit 50

* sequencer
XSEQ  clk rst_n pd_in hit bit pd arm run ped
+     code0 code1 code2 code3 code4 code5 done ready vdd 0 sequencer_cells

* loads, about the core's gates
CPD   pd    0 50f
CARM  arm   0 20f
CRUN  run   0 20f
CPE   ped   0 20f
CRD   ready 0 20f

.control
set num_threads=1
save vdd clk rst_n pd ped arm ready
tran 20p 160n
meas tran pd_fall    when v(pd)=vdd/2    fall=1
meas tran ped_rise   when v(ped)=vdd/2   rise=1
meas tran arm_rise   when v(arm)=vdd/2   rise=1
meas tran ready_rise when v(ready)=vdd/2 rise=1
meas tran ped_fall   when v(ped)=vdd/2   fall=1
let pd_fall_ns    = pd_fall * 1e9
let ped_rise_ns   = ped_rise * 1e9
let arm_rise_ns   = arm_rise * 1e9
let ready_rise_ns = ready_rise * 1e9
let ped_fall_ns   = ped_fall * 1e9
echo "pd_fall_ns = $&pd_fall_ns"
echo "ped_rise_ns = $&ped_rise_ns"
echo "arm_rise_ns = $&arm_rise_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "ped_fall_ns = $&ped_fall_ns"
.endc
.end
