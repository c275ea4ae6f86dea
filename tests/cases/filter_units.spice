* small filter top for the sizing parser, with unit counts unlike the real filter
.subckt filter vin vout vref clk en done vdd vss
XCca_1 n1 v1 cap_cmim w=10u l=10u
XCca_2 n1 v1 cap_cmim w=10u l=10u
XCca_3 n1 v1 cap_cmim w=10u l=10u
XCca_4 n1 v1 cap_cmim w=10u l=10u
XCcin_1 b1 a1 cap_cmim w=10u l=10u
XCcfb_1 b1 a2 cap_cmim w=10u l=10u
XCcb_1 n2 vout cap_cmim w=10u l=10u
XCcb_2 n2 vout cap_cmim w=10u l=10u
XCcb_3 n2 vout cap_cmim w=10u l=10u
XCccp_1 b3 a3 cap_cmim w=10u l=10u
XCccp_2 b3 a3 cap_cmim w=10u l=10u
XCcdamp_1 b3 a4 cap_cmim w=10u l=10u
XCw_n1 n1 vss cparasitic c=15f
xs_in vin a1 p2 p2b vdd vss tgate
.ends filter
