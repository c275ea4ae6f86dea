* calib logic of the four-op-amp cascade as an Icarus co-simulation behind kit buffers

.model calib4_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calib_cosim4.vvp"]

* The bridges of calib_logic under names of their own, so a deck can include both files. They
* switch at half the supply, and their 1 ns default delay is written out as 10 ps in, 100 ps edges
* out, so the kit buffers see a real edge and ck keeps its place against the signs.
.model calib4_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model calib4_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* bw is held at 00 inside the logic, since the cascade runs in the 500 kHz mode alone
.subckt calib_logic4 ck en ok sign1 sign2 sign3 sign4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5
+ cal zero run done vdd vss

* sampled inputs
asample [ck en ok sign1 sign2 sign3 sign4] [d_ck d_en d_ok d_sign1 d_sign2 d_sign3 d_sign4] calib4_in

* logic, inputs and outputs listed most significant bit first
acore [d_ck d_en d_ok d_sign1 d_sign2 d_sign3 d_sign4]
+ [d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+  d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+  d_trim3_5 d_trim3_4 d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0
+  d_trim4_5 d_trim4_4 d_trim4_3 d_trim4_2 d_trim4_1 d_trim4_0
+  d_cal d_zero d_run d_done] calib4_vlog

* levels for the kit buffers
adrive [d_trim1_0 d_trim1_1 d_trim1_2 d_trim1_3 d_trim1_4 d_trim1_5
+ d_trim2_0 d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4 d_trim2_5
+ d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3 d_trim3_4 d_trim3_5
+ d_trim4_0 d_trim4_1 d_trim4_2 d_trim4_3 d_trim4_4 d_trim4_5
+ d_cal d_zero d_run d_done]
+ [a_trim1_0 a_trim1_1 a_trim1_2 a_trim1_3 a_trim1_4 a_trim1_5
+ a_trim2_0 a_trim2_1 a_trim2_2 a_trim2_3 a_trim2_4 a_trim2_5
+ a_trim3_0 a_trim3_1 a_trim3_2 a_trim3_3 a_trim3_4 a_trim3_5
+ a_trim4_0 a_trim4_1 a_trim4_2 a_trim4_3 a_trim4_4 a_trim4_5
+ a_cal a_zero a_run a_done] calib4_out

* output buffers
xbuf_trim1_0 trim1_0 a_trim1_0 vdd vss sg13g2_buf_2
xbuf_trim1_1 trim1_1 a_trim1_1 vdd vss sg13g2_buf_2
xbuf_trim1_2 trim1_2 a_trim1_2 vdd vss sg13g2_buf_2
xbuf_trim1_3 trim1_3 a_trim1_3 vdd vss sg13g2_buf_2
xbuf_trim1_4 trim1_4 a_trim1_4 vdd vss sg13g2_buf_2
xbuf_trim1_5 trim1_5 a_trim1_5 vdd vss sg13g2_buf_2
xbuf_trim2_0 trim2_0 a_trim2_0 vdd vss sg13g2_buf_2
xbuf_trim2_1 trim2_1 a_trim2_1 vdd vss sg13g2_buf_2
xbuf_trim2_2 trim2_2 a_trim2_2 vdd vss sg13g2_buf_2
xbuf_trim2_3 trim2_3 a_trim2_3 vdd vss sg13g2_buf_2
xbuf_trim2_4 trim2_4 a_trim2_4 vdd vss sg13g2_buf_2
xbuf_trim2_5 trim2_5 a_trim2_5 vdd vss sg13g2_buf_2
xbuf_trim3_0 trim3_0 a_trim3_0 vdd vss sg13g2_buf_2
xbuf_trim3_1 trim3_1 a_trim3_1 vdd vss sg13g2_buf_2
xbuf_trim3_2 trim3_2 a_trim3_2 vdd vss sg13g2_buf_2
xbuf_trim3_3 trim3_3 a_trim3_3 vdd vss sg13g2_buf_2
xbuf_trim3_4 trim3_4 a_trim3_4 vdd vss sg13g2_buf_2
xbuf_trim3_5 trim3_5 a_trim3_5 vdd vss sg13g2_buf_2
xbuf_trim4_0 trim4_0 a_trim4_0 vdd vss sg13g2_buf_2
xbuf_trim4_1 trim4_1 a_trim4_1 vdd vss sg13g2_buf_2
xbuf_trim4_2 trim4_2 a_trim4_2 vdd vss sg13g2_buf_2
xbuf_trim4_3 trim4_3 a_trim4_3 vdd vss sg13g2_buf_2
xbuf_trim4_4 trim4_4 a_trim4_4 vdd vss sg13g2_buf_2
xbuf_trim4_5 trim4_5 a_trim4_5 vdd vss sg13g2_buf_2
xbuf_cal cal a_cal vdd vss sg13g2_buf_2
xbuf_zero zero a_zero vdd vss sg13g2_buf_2
xbuf_run run a_run vdd vss sg13g2_buf_2
xbuf_done done a_done vdd vss sg13g2_buf_2
.ends calib_logic4
