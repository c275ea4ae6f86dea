* switched-capacitor low-pass, corner 500 kHz, 250 kHz or 1 MHz by bw
.subckt filter vin vout vref clk en bw0 bw1 done vdd vss

* bias, clock and calibration logic
xbias en vref ibias1 ibias2 itrim1 itrim2 ok vdd vss bias
xclock clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd vss clockgen
xlogic ck en ok sign1 sign2 bw0 bw1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 cal zero run done sel250 sel1m selnot500 vdd vss calib_logic

xcore vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab zero cal ibias1 ibias2 itrim1 itrim2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ sign1 sign2 sel250 sel1m selnot500 n1 v1 n2 vdd vss filter_core
.ends filter

* biquad, switches, op-amps and sign buffers
.subckt filter_core vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab zero cal ibias1 ibias2 itrim1 itrim2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ sign1 sign2 sel250 sel1m selnot500 n1 v1 n2 vdd vss

* calibration switch drives
* calsw is cal and not zero, so the switch to vref closes a gate delay after the zero switch opens.
* When zero rises the two overlap for a gate delay, which only ties the output to vref while the
* integrating capacitor is being discharged anyway.
xzeroinv zerob zero vdd vss sg13g2_inv_2
xcalsw calsw zero cal vdd vss sg13g2_nor2b_1
xcalswinv calswb calsw vdd vss sg13g2_inv_2

* op-amps
xoa1 vref n1 v1 ibias1 itrim1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 vdd vss opamp
xoa2 vref n2 vout ibias2 itrim2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 vdd vss opamp

* first integrator, 11 units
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

* input and feedback branches, 2 units each, charge n1 in phase 2
* The switches on b1 and b3 open on the advanced phases, before the signal side, so the signal
* side's channel charge finds no path onto CA or CB.
XCcin_1 b1 a1 cap_cmim w=10u l=10u
XCcin_2 b1 a1 cap_cmim w=10u l=10u
XCcfb_1 b1 a2 cap_cmim w=10u l=10u
XCcfb_2 b1 a2 cap_cmim w=10u l=10u
xs_in vin a1 p2 p2b vdd vss tgate
xs_inref a1 vref p1 p1b vdd vss tgate
xs_fb vout a2 p2 p2b vdd vss tgate
xs_fbref a2 vref p1 p1b vdd vss tgate
xs_vg1 b1 n1 p2a p2ab vdd vss tgate
xs_vg1ref b1 vref p1a p1ab vdd vss tgate

* second integrator, 9 units
XCcb_1 n2 vout cap_cmim w=10u l=10u
XCcb_2 n2 vout cap_cmim w=10u l=10u
XCcb_3 n2 vout cap_cmim w=10u l=10u
XCcb_4 n2 vout cap_cmim w=10u l=10u
XCcb_5 n2 vout cap_cmim w=10u l=10u
XCcb_6 n2 vout cap_cmim w=10u l=10u
XCcb_7 n2 vout cap_cmim w=10u l=10u
XCcb_8 n2 vout cap_cmim w=10u l=10u
XCcb_9 n2 vout cap_cmim w=10u l=10u

* coupling branch samples v1 in phase 2, damping branch samples vout in phase 1, both charge n2 in phase 1
XCccp_1 b3 a3 cap_cmim w=10u l=10u
XCccp_2 b3 a3 cap_cmim w=10u l=10u
XCccp_3 b3 a3 cap_cmim w=10u l=10u
XCccp_4 b3 a3 cap_cmim w=10u l=10u
XCccp_5 b3 a3 cap_cmim w=10u l=10u
XCccp_6 b3 a3 cap_cmim w=10u l=10u
XCcdamp_1 b3 a4 cap_cmim w=10u l=10u
XCcdamp_2 b3 a4 cap_cmim w=10u l=10u
XCcdamp_3 b3 a4 cap_cmim w=10u l=10u
XCcdamp_4 b3 a4 cap_cmim w=10u l=10u
XCcdamp_5 b3 a4 cap_cmim w=10u l=10u
xs_cp v1 a3 p2 p2b vdd vss tgate
xs_cpref a3 vref p1 p1b vdd vss tgate
xs_damp vout a4 p1 p1b vdd vss tgate
xs_dampref a4 vref p2 p2b vdd vss tgate
xs_vg2 b3 n2 p1a p1ab vdd vss tgate
xs_vg2ref b3 vref p2a p2ab vdd vss tgate

* corner banks
* The bank lines are high only while the filter runs, so calibration sees CA and CB of 11 and 9
* units in every mode. A unit that is out has both plates on vref, and the plate on the virtual
* ground side only ever sees n1, n2, b1 or b3, so every branch stays stray-insensitive.
xselinv250 sel250b sel250 vdd vss sg13g2_inv_2
xselinv1m sel1mb sel1m vdd vss sg13g2_inv_2
xselinvnot500 selnot500b selnot500 vdd vss sg13g2_inv_2

* first integrator, 250 kHz and 1 MHz, 1 unit
XCca_selnot500_1 ca_selnot500_t ca_selnot500_b cap_cmim w=10u l=10u
xkca_selnot500_t n1 ca_selnot500_t vref selnot500 selnot500b vdd vss bankvg
xkca_selnot500_b v1 ca_selnot500_b vref selnot500 selnot500b vdd vss banksw

* first integrator, 250 kHz, 6 units
XCca_sel250_1 ca_sel250_t ca_sel250_b cap_cmim w=10u l=10u
XCca_sel250_2 ca_sel250_t ca_sel250_b cap_cmim w=10u l=10u
XCca_sel250_3 ca_sel250_t ca_sel250_b cap_cmim w=10u l=10u
XCca_sel250_4 ca_sel250_t ca_sel250_b cap_cmim w=10u l=10u
XCca_sel250_5 ca_sel250_t ca_sel250_b cap_cmim w=10u l=10u
XCca_sel250_6 ca_sel250_t ca_sel250_b cap_cmim w=10u l=10u
xkca_sel250_t n1 ca_sel250_t vref sel250 sel250b vdd vss bankvg
xkca_sel250_b v1 ca_sel250_b vref sel250 sel250b vdd vss banksw

* second integrator, 250 kHz, 15 units
XCcb_sel250_1 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_2 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_3 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_4 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_5 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_6 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_7 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_8 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_9 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_10 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_11 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_12 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_13 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_14 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
XCcb_sel250_15 cb_sel250_t cb_sel250_b cap_cmim w=10u l=10u
xkcb_sel250_t n2 cb_sel250_t vref sel250 sel250b vdd vss bankvg
xkcb_sel250_b vout cb_sel250_b vref sel250 sel250b vdd vss banksw

* damping branch, 250 kHz and 1 MHz, 1 unit
XCcdamp_selnot500_1 cdamp_selnot500_t cdamp_selnot500_b cap_cmim w=10u l=10u
xkcdamp_selnot500_t b3 cdamp_selnot500_t vref selnot500 selnot500b vdd vss bankvg
xkcdamp_selnot500_b a4 cdamp_selnot500_b vref selnot500 selnot500b vdd vss banksw

* 1 MHz groups
* Each is a whole branch with its own phase switches, gated by sel1m, because its units through
* the shared switches settled too slowly at 1 MHz (corner 3.7% high at tt). With sel1m low every
* gated phase stays off and both plates sit on vref.
xg1m_p1 p1b_1m p1 sel1m vdd vss sg13g2_nand2_2
xg1m_p1i p1_1m p1b_1m vdd vss sg13g2_inv_2
xg1m_p2 p2b_1m p2 sel1m vdd vss sg13g2_nand2_2
xg1m_p2i p2_1m p2b_1m vdd vss sg13g2_inv_2
xg1m_p1a p1ab_1m p1a sel1m vdd vss sg13g2_nand2_2
xg1m_p1ai p1a_1m p1ab_1m vdd vss sg13g2_inv_2
xg1m_p2a p2ab_1m p2a sel1m vdd vss sg13g2_nand2_2
xg1m_p2ai p2a_1m p2ab_1m vdd vss sg13g2_inv_2

* input branch, 1 MHz, 3 units
XCcin_sel1m_1 cin_sel1m_t cin_sel1m_b cap_cmim w=10u l=10u
XCcin_sel1m_2 cin_sel1m_t cin_sel1m_b cap_cmim w=10u l=10u
XCcin_sel1m_3 cin_sel1m_t cin_sel1m_b cap_cmim w=10u l=10u
xs_cin1m vin cin_sel1m_b p2_1m p2b_1m vdd vss tgate
xs_cin1mref cin_sel1m_b vref p1_1m p1b_1m vdd vss tgate
xs_cin1mvg cin_sel1m_t n1 p2a_1m p2ab_1m vdd vss tgate
xs_cin1mvgref cin_sel1m_t vref p1a_1m p1ab_1m vdd vss tgate
xo_cin1m_t cin_sel1m_t vref sel1mb sel1m vdd vss tgate
xo_cin1m_b cin_sel1m_b vref sel1mb sel1m vdd vss tgate

* feedback branch, 1 MHz, 3 units
XCcfb_sel1m_1 cfb_sel1m_t cfb_sel1m_b cap_cmim w=10u l=10u
XCcfb_sel1m_2 cfb_sel1m_t cfb_sel1m_b cap_cmim w=10u l=10u
XCcfb_sel1m_3 cfb_sel1m_t cfb_sel1m_b cap_cmim w=10u l=10u
xs_cfb1m vout cfb_sel1m_b p2_1m p2b_1m vdd vss tgate
xs_cfb1mref cfb_sel1m_b vref p1_1m p1b_1m vdd vss tgate
xs_cfb1mvg cfb_sel1m_t n1 p2a_1m p2ab_1m vdd vss tgate
xs_cfb1mvgref cfb_sel1m_t vref p1a_1m p1ab_1m vdd vss tgate
xo_cfb1m_t cfb_sel1m_t vref sel1mb sel1m vdd vss tgate
xo_cfb1m_b cfb_sel1m_b vref sel1mb sel1m vdd vss tgate

* coupling branch, 1 MHz, 7 units
XCccp_sel1m_1 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
XCccp_sel1m_2 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
XCccp_sel1m_3 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
XCccp_sel1m_4 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
XCccp_sel1m_5 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
XCccp_sel1m_6 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
XCccp_sel1m_7 ccp_sel1m_t ccp_sel1m_b cap_cmim w=10u l=10u
xs_ccp1m v1 ccp_sel1m_b p2_1m p2b_1m vdd vss tgate
xs_ccp1mref ccp_sel1m_b vref p1_1m p1b_1m vdd vss tgate
xs_ccp1mvg ccp_sel1m_t n2 p1a_1m p1ab_1m vdd vss tgate
xs_ccp1mvgref ccp_sel1m_t vref p2a_1m p2ab_1m vdd vss tgate
xo_ccp1m_t ccp_sel1m_t vref sel1mb sel1m vdd vss tgate
xo_ccp1m_b ccp_sel1m_b vref sel1mb sel1m vdd vss tgate

* damping branch, 1 MHz, 7 units
XCcdamp_sel1m_1 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
XCcdamp_sel1m_2 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
XCcdamp_sel1m_3 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
XCcdamp_sel1m_4 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
XCcdamp_sel1m_5 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
XCcdamp_sel1m_6 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
XCcdamp_sel1m_7 cdamp_sel1m_t cdamp_sel1m_b cap_cmim w=10u l=10u
xs_cdamp1m vout cdamp_sel1m_b p1_1m p1b_1m vdd vss tgate
xs_cdamp1mref cdamp_sel1m_b vref p2_1m p2b_1m vdd vss tgate
xs_cdamp1mvg cdamp_sel1m_t n2 p1a_1m p1ab_1m vdd vss tgate
xs_cdamp1mvgref cdamp_sel1m_t vref p2a_1m p2ab_1m vdd vss tgate
xo_cdamp1m_t cdamp_sel1m_t vref sel1mb sel1m vdd vss tgate
xo_cdamp1m_b cdamp_sel1m_b vref sel1mb sel1m vdd vss tgate

* calibration switches
* eight gates in parallel give about 220 Ohm at slow (Rcal CA 0.37 ns, Rcal CB 0.30 ns), so the open-loop ramp is barely slowed
xz1 v1 n1 zero zerob vdd vss tgate
xz2 vout n2 zero zerob vdd vss tgate
xr1_1 n1 vref calsw calswb vdd vss tgate
xr1_2 n1 vref calsw calswb vdd vss tgate
xr1_3 n1 vref calsw calswb vdd vss tgate
xr1_4 n1 vref calsw calswb vdd vss tgate
xr1_5 n1 vref calsw calswb vdd vss tgate
xr1_6 n1 vref calsw calswb vdd vss tgate
xr1_7 n1 vref calsw calswb vdd vss tgate
xr1_8 n1 vref calsw calswb vdd vss tgate
xr2_1 n2 vref calsw calswb vdd vss tgate
xr2_2 n2 vref calsw calswb vdd vss tgate
xr2_3 n2 vref calsw calswb vdd vss tgate
xr2_4 n2 vref calsw calswb vdd vss tgate
xr2_5 n2 vref calsw calswb vdd vss tgate
xr2_6 n2 vref calsw calswb vdd vss tgate
xr2_7 n2 vref calsw calswb vdd vss tgate
xr2_8 n2 vref calsw calswb vdd vss tgate

* sign buffers
xsign1 v1 zero cal sign1 vdd vss signbuf
xsign2 vout zero cal sign2 vdd vss signbuf

* estimated wire loads
XCw_n1 n1 vss cparasitic c=15f
XCw_n2 n2 vss cparasitic c=15f
XCw_v1 v1 vss cparasitic c=25f
XCw_vout vout vss cparasitic c=25f
XCw_a1 a1 vss cparasitic c=10f
XCw_a2 a2 vss cparasitic c=10f
XCw_b1 b1 vss cparasitic c=10f
XCw_a3 a3 vss cparasitic c=10f
XCw_a4 a4 vss cparasitic c=10f
XCw_b3 b3 vss cparasitic c=10f
.ends filter_core
