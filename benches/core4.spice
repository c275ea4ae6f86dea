* filter4 without its logic: bias, clock and both sections, trim codes at mid-scale, calibration switches open
.subckt filter4_midtrim vin vout vref clk en ok vdd vss
xbias en vref ibias1 ibias2 ibias3 ibias4 itrim1 itrim2 itrim3 itrim4 ok vdd vss bias4
xclock clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd vss clockgen
rrun vdd run 1k
cck ck vss 50f

* zero and cal low, trim code 32 on every op-amp
xcore vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab vss vss ibias1 ibias2 ibias3 ibias4
+ itrim1 itrim2 itrim3 itrim4
+ vss vss vss vss vss vdd vss vss vss vss vss vdd
+ vss vss vss vss vss vdd vss vss vss vss vss vdd
+ sign1 sign2 sign3 sign4 mid n1 v1 n2 n3 v3 n4 vdd vss filter4_core
.ends filter4_midtrim
