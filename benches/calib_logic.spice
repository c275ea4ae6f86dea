* calib logic as an Icarus co-simulation behind kit buffers

.model calib_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calib_cosim.vvp"]

* Bridges switch at half the supply. Their 1 ns default delay is written out as 10 ps in,
* 100 ps edges out, so the kit buffers see a real edge and ck keeps its place against the signs.
.model calib_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model calib_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.subckt calib_logic ck en ok sign1 sign2 bw0 bw1
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ cal zero run done sel250 sel1m selnot500 vdd vss

* sampled inputs
asample [ck en ok sign1 sign2 bw1 bw0] [d_ck d_en d_ok d_sign1 d_sign2 d_bw1 d_bw0] calib_in

* logic, inputs and outputs listed most significant bit first
acore [d_ck d_en d_ok d_sign1 d_sign2 d_bw1 d_bw0]
+ [d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+  d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+  d_cal d_zero d_run d_done d_sel250 d_sel1m d_selnot500] calib_vlog

* levels for the kit buffers
adrive [d_trim1_0 d_trim1_1 d_trim1_2 d_trim1_3 d_trim1_4 d_trim1_5
+ d_trim2_0 d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4 d_trim2_5
+ d_cal d_zero d_run d_done d_sel250 d_sel1m d_selnot500]
+ [a_trim1_0 a_trim1_1 a_trim1_2 a_trim1_3 a_trim1_4 a_trim1_5
+ a_trim2_0 a_trim2_1 a_trim2_2 a_trim2_3 a_trim2_4 a_trim2_5
+ a_cal a_zero a_run a_done a_sel250 a_sel1m a_selnot500] calib_out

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
xbuf_cal cal a_cal vdd vss sg13g2_buf_2
xbuf_zero zero a_zero vdd vss sg13g2_buf_2
xbuf_run run a_run vdd vss sg13g2_buf_2
xbuf_done done a_done vdd vss sg13g2_buf_2
xbuf_sel250 sel250 a_sel250 vdd vss sg13g2_buf_2
xbuf_sel1m sel1m a_sel1m vdd vss sg13g2_buf_2
xbuf_selnot500 selnot500 a_selnot500 vdd vss sg13g2_buf_2
.ends calib_logic
