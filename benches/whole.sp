gasket-tof whole circuit, transistors with the sequencer acting

*------------------------------------------------------------- models, cells, run inputs
* signoff.inc: corner models, block netlists, kit cells and the top level
* stimulus.inc: trim codes, START and STOP trains, clock and PD, run length
* sequencer.inc: the RTL in d_cosim or its kit-cell netlist
.include signoff.inc
.include stimulus.inc
.include sequencer.inc

*------------------------------------------------------------- solver
.options klu

*------------------------------------------------------------- supplies
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vdd}

*------------------------------------------------------------- clock, reset, power-down
RCLK  clk_src   clk    100
CCLK  clk       0      5f
VRST  rst_src   0      pwl(0 0 3n 0 3.1n {vdd})
RRST  rst_src   rst_n  1k
RPD   pd_src    pd_in  1k

*------------------------------------------------------------- interval edges, 50 ohm source
RSTA  start_src start  50
RSTO  stop_src  stop   50

*------------------------------------------------------------- static trims
VTG0  tg0_src 0 {vdd*tgb0}
VTG1  tg1_src 0 {vdd*tgb1}
VTG2  tg2_src 0 {vdd*tgb2}
VTG3  tg3_src 0 {vdd*tgb3}
VTT0  tt0_src 0 {vdd*ttb0}
VTT1  tt1_src 0 {vdd*ttb1}
VTT2  tt2_src 0 {vdd*ttb2}
VTT3  tt3_src 0 {vdd*ttb3}
RTG0  tg0_src tg0 1k
RTG1  tg1_src tg1 1k
RTG2  tg2_src tg2 1k
RTG3  tg3_src tg3 1k
RTT0  tt0_src tt0 1k
RTT1  tt1_src tt1 1k
RTT2  tt2_src tt2 1k
RTT3  tt3_src tt3 1k

*------------------------------------------------------------- macro
XTOP  vdda 0 vddd 0 s_pd s_arm s_run s_ped s_hit s_bit
+     start stop tg0 tg1 tg2 tg3 tt0 tt1 tt2 tt3 gasket_tof
CDONE done  0 5f
CRDY  ready 0 5f

.control
set num_threads=1
save v(done) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.strobe) v(stop) i(vdda) i(vddd)
tran $tstep $tstop 0 $tmax
linearize v(done) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.strobe) v(stop)
set wr_singlescale
wrdata trace.txt v(done) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xtop.strobe) v(stop)
setplot tran1
meas tran ia avg i(vdda) from=$tfrom to=$tstop
meas tran id avg i(vddd) from=$tfrom to=$tstop
echo "supply_a = $&ia"
echo "supply_d = $&id"
* the supply currents themselves, where the run asks for them (power-down)
if $?savesupply
  wrdata supply.txt i(vdda) i(vddd)
end

.endc
.end
