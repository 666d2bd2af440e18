*------------------------------------------------------------- sequencer, kit cells on transistors
* sequencer_cells.spice is linked into the run folder from the logic build.
.include sequencer_cells.spice
XSEQ  clk rst_n pd_in s_hit s_bit s_pd s_arm s_run s_ped
+     code0 code1 code2 code3 code4 code5 done ready vddd 0 sequencer_cells
