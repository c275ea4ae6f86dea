tones_ref: whole filter with the logic from power-up with en high, seven tones, reltol 1e-4
.include ../cells/filter.spice
.include ../benches/calib_logic.spice

* reference for the settings of the benches in CI: reltol 1e-4, trtol 1 and a 2 ns step ceiling
.options reltol=1e-4

* supply ramp, en tied high
vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0
ren vdd en 1k

* reference
vrefsrc vrefs 0 {vref}
rref vrefs vref 20

* clock through 50 Ohm
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* seven tones of 30 mV through 1 kOhm
vt1 t1 vrefs sin(0 30m 50k)
vt2 t2 t1 sin(0 30m 400k)
vt3 t3 t2 sin(0 30m 450k)
vt4 t4 t3 sin(0 30m 500k)
vt5 t5 t4 sin(0 30m 550k)
vt6 t6 t5 sin(0 30m 600k)
vt7 t7 t6 sin(0 30m 2.5meg)
rin t7 vin 1k

xdut vin vout vref clk en vss vss done vdd vss filter

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(done) v(vdd) i(vdd)
save v(xdut.trim1_0) v(xdut.trim1_1) v(xdut.trim1_2) v(xdut.trim1_3) v(xdut.trim1_4) v(xdut.trim1_5) v(xdut.trim2_0) v(xdut.trim2_1) v(xdut.trim2_2) v(xdut.trim2_3) v(xdut.trim2_4) v(xdut.trim2_5)
tran 2n 38.1u
rusage all
meas tran done_t when v(done)=0.6 rise=1
meas tran supply avg i(vdd) from=18u to=38u
meas tran level avg v(vdd) from=18u to=38u
let power = -supply*level*1000
let done_us = done_t*1e6
echo "power_mw = $&power"
echo "done_us = $&done_us"
* trim codes that the search left, read at the end of the run
let last = length(time) - 1
let trim1 = 32*(v(xdut.trim1_5)[last] gt 0.6) + 16*(v(xdut.trim1_4)[last] gt 0.6) + 8*(v(xdut.trim1_3)[last] gt 0.6) + 4*(v(xdut.trim1_2)[last] gt 0.6) + 2*(v(xdut.trim1_1)[last] gt 0.6) + (v(xdut.trim1_0)[last] gt 0.6)
let trim2 = 32*(v(xdut.trim2_5)[last] gt 0.6) + 16*(v(xdut.trim2_4)[last] gt 0.6) + 8*(v(xdut.trim2_3)[last] gt 0.6) + 4*(v(xdut.trim2_2)[last] gt 0.6) + 2*(v(xdut.trim2_1)[last] gt 0.6) + (v(xdut.trim2_0)[last] gt 0.6)
echo "trim1_code = $&trim1"
echo "trim2_code = $&trim2"
wrdata vout.txt v(vout)
.endc
.end
