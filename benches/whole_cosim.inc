*------------------------------------------------------------- sequencer, RTL in d_cosim
* sequencer.vvp is linked into the run folder. Bridges have explicit delays, because XSPICE
* defaults them to 1 ns; d_cosim's delay stands in for the flops' clock-to-output delay.
.model seq_rtl  d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=400p
.model seq_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out  dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

aseq_in  [clk rst_n pd_in s_hit s_bit] [clk_d rst_n_d pd_in_d hit_d bit_d] seq_in
aseq     [clk_d rst_n_d pd_in_d hit_d bit_d]
+        [pd_d arm_d run_d ped_d
+         code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d] seq_rtl
aseq_out [pd_d arm_d run_d ped_d code5_d code4_d code3_d code2_d code1_d code0_d done_d ready_d]
+        [s_pd s_arm s_run s_ped code5 code4 code3 code2 code1 code0 done ready] seq_out
