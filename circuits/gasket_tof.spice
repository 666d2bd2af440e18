*-------------------------------------------------------------------
* gasket_tof.spice   analog top level and sequencer interface
*-------------------------------------------------------------------
* Needs the five block files and the kit's sky130_fd_sc_hd cells.
.subckt gasket_tof vdda vssa vddd vssd
+ s_pd s_arm s_run s_ped s_hit s_bit
+ start stop tg0 tg1 tg2 tg3 tt0 tt1 tt2 tt3

*-------------------------------------------------------------------
* sequencer outputs into the core
*-------------------------------------------------------------------
XBPD   s_pd    vssd vssd vddd vddd pd    sky130_fd_sc_hd__buf_4
XBARM  s_arm   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
XBPED  s_ped   vssd vssd vddd vddd ped   sky130_fd_sc_hd__buf_2
XBRUN  s_run   vssd vssd vddd vddd run   sky130_fd_sc_hd__buf_2

* core results to the sequencer
XBHIT  hit     vssd vssd vddd vddd s_hit sky130_fd_sc_hd__buf_1
XBBIT  bit     vssd vssd vddd vddd s_bit sky130_fd_sc_hd__buf_1

*-------------------------------------------------------------------
* analog blocks
*-------------------------------------------------------------------
XBIAS  vdda vssa pd ib_ta ib_cmpm ib_cmpr ib_dly ib_arb vrst vthm vthr bias_ref

XTA    vdda vssa pd ib_ta vrst tg0 tg1 tg2 tg3 lead lag start_m start_r
+      dis_b ped arm strobe bit cmp_m cmp_r vcm vcr hold time_amp

XCM    vdda vssa pd hold ib_cmpm vthm vcm cmp_m comparator
XCR    vdda vssa pd hold ib_cmpr vthr vcr cmp_r comparator

XARB   vdda vssa pd ped lead_a lag_a clr bit hit strobe arbiter

XDLY   vdda vssa pd ib_dly tt0 tt1 tt2 tt3 cmp_r cmp_m start stop arm ped run strobe
+      lead lag lead_a lag_a start_r start_m clr dis_b tref_delay


*-------------------------------------------------------------------
* wire loads (estimated, dropped once drawn)
*-------------------------------------------------------------------
Cw_pd     pd     vssa 40f
Cw_dis_b  dis_b  vssa 30f
Cw_run    run    vssa 15f
Cw_arm    arm    vssa 15f
Cw_ped    ped    vssa 15f
Cw_start  start  vssa 10f
Cw_stop   stop   vssa 10f
Cw_lead   lead   vssa 8f
Cw_lag    lag    vssa 8f
Cw_lead_a lead_a vssa 5f
Cw_lag_a  lag_a  vssa 5f
Cw_cmp_m  cmp_m  vssa 8f
Cw_cmp_r  cmp_r  vssa 8f
Cw_strobe strobe vssa 5f
Cw_hit    hit    vssa 5f
Cw_bit    bit    vssa 5f
Cw_hold   hold   vssa 5f
.ends
