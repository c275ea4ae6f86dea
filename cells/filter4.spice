* fourth-order switched-capacitor Butterworth low-pass, corner 500 kHz, two sections in cascade
.subckt filter4 vin vout vref clk en done vdd vss

* bias, clock and calibration logic for four op-amps
xbias en vref ibias1 ibias2 ibias3 ibias4 itrim1 itrim2 itrim3 itrim4 ok vdd vss bias4
xclock clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd vss clockgen
xlogic ck en ok sign1 sign2 sign3 sign4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5
+ cal zero run done vdd vss calib_logic4

xcore vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab zero cal ibias1 ibias2 ibias3 ibias4
+ itrim1 itrim2 itrim3 itrim4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5
+ sign1 sign2 sign3 sign4 mid n1 v1 n2 n3 v3 n4 vdd vss filter4_core
.ends filter4

* both sections, low Q first
* The high-Q section samples mid at the end of phase 2, while the low-Q section's output moves in
* phase 1 and holds in phase 2, so the cascade's transfer is the product of the two sections'.
.subckt filter4_core vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab zero cal ibias1 ibias2 ibias3 ibias4
+ itrim1 itrim2 itrim3 itrim4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5
+ sign1 sign2 sign3 sign4 mid n1 v1 n2 n3 v3 n4 vdd vss

xlowq vin mid vref p1 p1b p2 p2b p1a p1ab p2a p2ab zero cal ibias1 ibias2 itrim1 itrim2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ sign1 sign2 n1 v1 n2 vdd vss section_lowq

xhighq mid vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab zero cal ibias3 ibias4 itrim3 itrim4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5
+ sign3 sign4 n3 v3 n4 vdd vss section_highq

* wire from the low-Q output to the high-Q input branch
XCw_mid mid vss cparasitic c=20f
.ends filter4_core
