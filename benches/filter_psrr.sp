filter_psrr: 10 mV of 100 kHz ripple on the supply to the sampled output, input at vref
.include ../cells/filter.spice

* The core runs from power-up with the trim codes at mid-scale and no calibration, which moves
* only the offsets; the ripple rides on the supply of every block, as it would from a shared rail.

* supply ramp, then 10 mV peak of ripple
vramp vdd0 0 pwl(0 0 0.5u {vdd})
vripple vdd vdd0 sin(0 10m 100k)
vss vss 0 0
ren vdd en 1k
rrun vdd run 1k

* reference
vrefsrc vrefs 0 {vref}
rref vrefs vref 20

* clock through 50 Ohm
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* input at vref through 1 kOhm
rin vrefs vin 1k

* bias, clock and core as in the filter, trim code 32, calibration switches open
xbias en vref ibias1 ibias2 itrim1 itrim2 ok vdd vss bias
xclock clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd vss clockgen
cck ck vss 50f
xcore vin vout vref p1 p1b p2 p2b p1a p1ab p2a p2ab vss vss ibias1 ibias2 itrim1 itrim2
+ vss vss vss vss vss vdd vss vss vss vss vss vdd
+ sign1 sign2 n1 v1 n2 vdd vss filter_core

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout)
tran 2n 26u
wrdata vout.txt v(vout)
.endc
.end
