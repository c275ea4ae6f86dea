enable_ref: whole filter with the logic, enable to calibrated output, reltol 1e-4
.include ../cells/filter.spice
.include ../benches/calib_logic.spice

* reference for the settings of the benches in CI: reltol 1e-4, trtol 1 and a 2 ns step ceiling
.options reltol=1e-4

* supply up by 0.5 us (a ramp, so that the first operating point is trivial), en rises at 1 us
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
ven ens 0 pwl(0 0 1u 0 1.0005u {vdd})
ren ens en 1k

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
save v(xdut.trim1_0) v(xdut.trim1_1) v(xdut.trim1_2) v(xdut.trim1_3) v(xdut.trim1_4) v(xdut.trim1_5) v(xdut.trim2_0) v(xdut.trim2_1) v(xdut.trim2_2) v(xdut.trim2_3) v(xdut.trim2_4) v(xdut.trim2_5)
tran 2n 22.1u
rusage all
meas tran done_t when v(done)=0.6 rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"
* trim codes that the search left, read at the end of the run
let last = length(time) - 1
let trim1 = 32*(v(xdut.trim1_5)[last] gt 0.6) + 16*(v(xdut.trim1_4)[last] gt 0.6) + 8*(v(xdut.trim1_3)[last] gt 0.6) + 4*(v(xdut.trim1_2)[last] gt 0.6) + 2*(v(xdut.trim1_1)[last] gt 0.6) + (v(xdut.trim1_0)[last] gt 0.6)
let trim2 = 32*(v(xdut.trim2_5)[last] gt 0.6) + 16*(v(xdut.trim2_4)[last] gt 0.6) + 8*(v(xdut.trim2_3)[last] gt 0.6) + 4*(v(xdut.trim2_2)[last] gt 0.6) + 2*(v(xdut.trim2_1)[last] gt 0.6) + (v(xdut.trim2_0)[last] gt 0.6)
echo "trim1_code = $&trim1"
echo "trim2_code = $&trim2"
set wr_singlescale
wrdata enable.txt v(vout) v(vref) v(xdut.n1) v(xdut.n2)
.endc
.end
