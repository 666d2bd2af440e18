# Sequencer in d_cosim

## 1 Use in a deck

The RTL sequencer can run inside an ngspice deck through the XSPICE d_cosim model with Icarus Verilog (simulation="ivlng"). The module is compiled once to a .vvp file, and the deck finds it through $ROOT, which points at the project root during a signoff run. The command below builds it.

    iverilog -g2012 -o build/logic/sequencer.vvp rtl/sequencer.sv

The instance lines below are the pattern for every deck that runs the sequencer this way. Inputs enter through one adc_bridge, outputs leave through one dac_bridge, and each output is buffered by a kit standard cell at transistor level, so that the core sees real edges.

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

    XBPD  pd_a    vss vss vdd vdd pd    sky130_fd_sc_hd__buf_2
    XBARM arm_a   vss vss vdd vdd arm   sky130_fd_sc_hd__buf_2
    ...   (one buf_2 for each of the 12 outputs, pins A VGND VNB VPB VPWR X)

The rules that these lines follow are listed below.

| Item | Rule |
|---|---|
| Port order | Inputs, then outputs, each in the order of the module header (clk rst_n pd_in hit bit, then pd arm run ped code done ready) |
| Bus order | code is passed MSB first (code5 ... code0) |
| adc_bridge | in_low equal to in_high, so an input never passes through X |
| Bridge delays | Set explicitly, since XSPICE defaults them to 1 ns |
| d_cosim delay | 400 ps, standing in for the clock-to-output delay of the flops |
| Timescale | rtl/sequencer.sv carries `timescale 1ps / 1ps`, because d_cosim steps Icarus in whole ticks |

## 2 Smoke test

The deck benches/logic/cosim_smoke.sp runs one wake-up and one conversion with hit and bit driven from sources. Six strobes 0.4 ns wide come 2 ns apart from 151 ns, the sixth held high until 171 ns as the core holds it when run is low, and bit gives g1 = 1 and g2 to g6 = 0. The deck is not a bench of signoff/tdc.toml. It was last run with ngspice 45 in batch mode on a copy that adds the tt model library, the kit's cell library and vdd = 1.8 V. Its figures are shown below. The clock rises at 2 ns and every 4 ns after, and the output delay is about 0.65 ns.

| Figure | Value | Expected |
|---|---|---|
| pd_fall_ns | 14.70 | 14 ns edge plus output delay |
| ped_rise_ns | 94.65 | 20 periods after pd falls |
| arm_rise_ns | 126.65 | 28 periods after pd falls, the arming period |
| ready_rise_ns | 130.62 | one period after arm |
| ped_fall_ns | 130.66 | with ready |
| run_rise_ns | 130.65 | with ready |
| hit_to_run_ps | 625 | run low after the fifth strobe at 159 ns, d_cosim delay, bridges and buffer |
| ready_fall_ns | 162.64 | third edge after the first strobe |
| ped_again_ns | 170.65 | third edge after the sixth strobe |
| done_rise_ns | 170.62 | with ped |
| code | 42 | 101010 |

The kit-cell netlist was run the same way in benches/logic/cells_smoke.sp, which covers the wake-up only. It gave pd_fall_ns = 14.53, ped_rise_ns = 94.38, arm_rise_ns = 126.36, ready_rise_ns = 130.36 and ped_fall_ns = 130.40.

## 3 Two clock edges per period

The first run of the smoke test gave ped_a at 66.7 ns instead of 126.7 ns, and done 16 ns early. The adc_bridge had in_low at 30 % and in_high at 70 % of the supply. Between the two levels it drives X, and in Verilog both 0 to X and X to 1 are rising edges, so every clock edge was counted twice. Setting in_low equal to in_high at half the supply removed the X state, and the second run gave the timing in section 2.
