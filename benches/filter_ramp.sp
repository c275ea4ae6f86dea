filter_ramp: calibration during a 100 us supply ramp with en tied high, DC input of vref + 0.1 V
.include ../cells/filter.spice
.include calib_logic.spice

* slow supply ramp with en tied high, so calibration starts when the supply monitor releases ok
vdd vdd 0 pwl(0 0 100u {vdd})
vss vss 0 0

ren vdd en 1k

* reference
vrefsrc vrefs 0 {vref}
rref vrefs vref 20

* clock through 50 Ohm
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* DC step input through 1 kOhm
vstep t1 vrefs 0.1
rin t1 vin 1k

xdut vin vout vref clk en vss vss done vdd vss filter

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(vref) v(xdut.n1) v(xdut.n2) v(done)
tran 5n 125.1u
meas tran done_t when v(done)=0.6 rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"
set wr_singlescale
wrdata enable.txt v(vout) v(vref) v(xdut.n1) v(xdut.n2)
.endc
.end
