* filter without its logic: bias, clock and core, trim codes at mid-scale, calibration switches open

* Used where no row needs the calibration. The co-simulated logic holds XSPICE devices, and
* ngspice then cuts trtol to 1 for the whole circuit, so leaving it out halves the points a cycle.
.subckt filter_midtrim vin vout vref clk en ok sel250 sel1m selnot500 vdd vss
xbias en vref ibias1 ibias2 itrim1 itrim2 ok vdd vss bias
xclock clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd vss clockgen
rrun vdd run 1k
cck ck vss 50f

* zero and cal low, trim code 32 on both op-amps, bank lines from the bench
xcore vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab vss vss ibias1 ibias2 itrim1 itrim2
+ vss vss vss vss vss vdd vss vss vss vss vss vdd
+ sign1 sign2 sel250 sel1m selnot500 n1 v1 n2 vdd vss filter_core
.ends filter_midtrim
