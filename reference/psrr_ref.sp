psrr_ref: whole filter with the logic from power-up, 10 mV of 100 kHz ripple on the supply, input at vref, reltol 1e-4
.include ../cells/filter.spice
.include ../benches/calib_logic.spice

* reference for the settings of the benches in CI: reltol 1e-4, trtol 1 and a 2 ns step ceiling
.options reltol=1e-4

* supply ramp, then 10 mV peak of ripple, en tied high
vramp vdd0 0 pwl(0 0 2u {vdd})
vripple vdd vdd0 sin(0 10m 100k)
vss vss 0 0
ren vdd en 1k

* reference
vrefsrc vrefs 0 {vref}
rref vrefs vref 20

* clock through 50 Ohm
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* input at vref through 1 kOhm
rin vrefs vin 1k

* 200 samples from 19.048 us hold two ripple periods, after calibration
xdut vin vout vref clk en vss vss done vdd vss filter

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(done)
tran 2n 39u
rusage all
meas tran done_t when v(done)=0.6 rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"
wrdata vout.txt v(vout)
.endc
.end
