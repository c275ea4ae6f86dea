branch charge against signal level, through the filter's own switches and clock phases

* At reltol 1e-4 the charge error scattered by 25 uV rms at tt, as much as its square term moves
* over the levels. At 1e-5 q1 and q2 agree with a run at 1e-6 within 1%.
.option reltol=1e-5

* supplies, and the bias cell for both op-amps as in the filter
vdd vdd 0 {vdd}
vref vref 0 {vref}
venbias enbias 0 {vdd}
xbias enbias vref ibias1 ibias2 itrim1 itrim2 ok vdd 0 bias

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* clock through 50 Ohm, run high
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrun run_src 0 {vdd}
rrun run_src run 1k
xclock clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd 0 clockgen
cck ck 0 50f

* two more switches on each late phase, so that its edges see the filter's four
xl1_1 vref vref p1 p1b vdd 0 tgate
xl1_2 vref vref p1 p1b vdd 0 tgate
xl2_1 vref vref p2 p2b vdd 0 tgate
xl2_2 vref vref p2 p2b vdd 0 tgate

* Each 300 ns block holds one level, and the first three run at the first level to settle. The level
* steps 25 ns before its block, in phase 1, when neither branch has its signal side on it.
* level -0.25 to +0.25 V about vref in 9 steps
vlevel level 0 pwl(0 {vref-0.25} 1175n {vref-0.25} 1176n {vref-0.1875}
+ 1475n {vref-0.1875} 1476n {vref-0.125} 1775n {vref-0.125} 1776n {vref-0.0625}
+ 2075n {vref-0.0625} 2076n {vref} 2375n {vref} 2376n {vref+0.0625}
+ 2675n {vref+0.0625} 2676n {vref+0.125} 2975n {vref+0.125} 2976n {vref+0.1875}
+ 3275n {vref+0.1875} 3276n {vref+0.25})
rsource1 level sig1 1k
rsource2 level sig2 1k

* zero switches: the transfer integrator is shorted from 11 to 71 ns of each block, the
* sampling integrator from 39 ns before each block to 21 ns into it
vzero1 zero1_src 0 pulse({vdd} 0 71n 1n 1n 238n 300n)
vzero1b zero1b_src 0 pulse(0 {vdd} 71n 1n 1n 238n 300n)
vzero2 zero2_src 0 pulse({vdd} 0 21n 1n 1n 238n 300n)
vzero2b zero2b_src 0 pulse(0 {vdd} 21n 1n 1n 238n 300n)
rzero1 zero1_src zero1 1k
rzero1b zero1b_src zero1b 1k
rzero2 zero2_src zero2 1k
rzero2b zero2b_src zero2b 1k

* Both kinds of branch are drawn at the input branch's size of 2 units and integrate on 11 units.
* The transfer branch is cin as drawn, and cfb and cdamp are the same circuit on vout (cdamp with the
* phases swapped). The sampling branch is ccp as drawn, sampling in p2 with its plate on vref and
* moving onto the virtual ground in p1. In either kind the signal-side switch opens onto a floating
* plate that is then reset to vref, so what depends on the level comes from the capacitor and scales
* with it. The constant part comes from the advanced switches, which b1 and b3 share among their
* branches, so scaling it with capacitance only moves the model's offset.

* transfer branch into OA1
XCcin_1 b1 a1 cap_cmim w=10u l=10u
XCcin_2 b1 a1 cap_cmim w=10u l=10u
xs_in sig1 a1 p2 p2b vdd 0 tgate
xs_inref a1 vref p1 p1b vdd 0 tgate
xs_vg1 b1 n1 p2a p2ab vdd 0 tgate
xs_vg1ref b1 vref p1a p1ab vdd 0 tgate
xoa1 vref n1 v1 ibias1 itrim1 t0 t1 t2 t3 t4 t5 vdd 0 opamp
XCca_1 n1 v1 cap_cmim w=10u l=10u
XCca_2 n1 v1 cap_cmim w=10u l=10u
XCca_3 n1 v1 cap_cmim w=10u l=10u
XCca_4 n1 v1 cap_cmim w=10u l=10u
XCca_5 n1 v1 cap_cmim w=10u l=10u
XCca_6 n1 v1 cap_cmim w=10u l=10u
XCca_7 n1 v1 cap_cmim w=10u l=10u
XCca_8 n1 v1 cap_cmim w=10u l=10u
XCca_9 n1 v1 cap_cmim w=10u l=10u
XCca_10 n1 v1 cap_cmim w=10u l=10u
XCca_11 n1 v1 cap_cmim w=10u l=10u
xz1 v1 n1 zero1 zero1b vdd 0 tgate
xw_n1 n1 0 cparasitic c=15f
xw_v1 v1 0 cparasitic c=25f
xw_a1 a1 0 cparasitic c=10f
xw_b1 b1 0 cparasitic c=10f

* sampling branch into OA2
XCccp_1 b3 a3 cap_cmim w=10u l=10u
XCccp_2 b3 a3 cap_cmim w=10u l=10u
xs_cp sig2 a3 p2 p2b vdd 0 tgate
xs_cpref a3 vref p1 p1b vdd 0 tgate
xs_vg2 b3 n2 p1a p1ab vdd 0 tgate
xs_vg2ref b3 vref p2a p2ab vdd 0 tgate
xoa2 vref n2 v2 ibias2 itrim2 t0 t1 t2 t3 t4 t5 vdd 0 opamp
XCcb_1 n2 v2 cap_cmim w=10u l=10u
XCcb_2 n2 v2 cap_cmim w=10u l=10u
XCcb_3 n2 v2 cap_cmim w=10u l=10u
XCcb_4 n2 v2 cap_cmim w=10u l=10u
XCcb_5 n2 v2 cap_cmim w=10u l=10u
XCcb_6 n2 v2 cap_cmim w=10u l=10u
XCcb_7 n2 v2 cap_cmim w=10u l=10u
XCcb_8 n2 v2 cap_cmim w=10u l=10u
XCcb_9 n2 v2 cap_cmim w=10u l=10u
XCcb_10 n2 v2 cap_cmim w=10u l=10u
XCcb_11 n2 v2 cap_cmim w=10u l=10u
xz2 v2 n2 zero2 zero2b vdd 0 tgate
xw_n2 n2 0 cparasitic c=15f
xw_v2 v2 0 cparasitic c=25f
xw_a3 a3 0 cparasitic c=10f
xw_b3 b3 0 cparasitic c=10f

.control
save level p1 p2 v1 n1 v2 n2 vref
tran 0.1n 3.6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(level) v(p1) v(p2) v(v1) v(n1) v(v2) v(n2) v(vref)
.endc
.end
