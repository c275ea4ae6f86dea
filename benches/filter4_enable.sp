filter4_enable: enable to calibrated output, DC input of vref + 0.1 V
.include ../cells/filter4.spice
.include ../cells/section_lowq.spice
.include ../cells/section_highq.spice
.include calib_logic4.spice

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

xdut vin vout vref clk en done vdd vss filter4

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(vref) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(done) v(vdd) i(vdd)
save v(xdut.trim1_0) v(xdut.trim1_1) v(xdut.trim1_2) v(xdut.trim1_3) v(xdut.trim1_4) v(xdut.trim1_5)
save v(xdut.trim2_0) v(xdut.trim2_1) v(xdut.trim2_2) v(xdut.trim2_3) v(xdut.trim2_4) v(xdut.trim2_5)
save v(xdut.trim3_0) v(xdut.trim3_1) v(xdut.trim3_2) v(xdut.trim3_3) v(xdut.trim3_4) v(xdut.trim3_5)
save v(xdut.trim4_0) v(xdut.trim4_1) v(xdut.trim4_2) v(xdut.trim4_3) v(xdut.trim4_4) v(xdut.trim4_5)
* the second order's setting, xtrtol 5 and a 10 ns step ceiling
set xtrtol=5
tran 10n 24.1u
rusage all
meas tran done_t when v(done)=0.6 rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"

* supply power once the filter runs
meas tran supply avg i(vdd) from=19u to=24u
meas tran level avg v(vdd) from=19u to=24u
let power = -supply*level*1000
echo "power_mw = $&power"

* trim codes that the search left, read at the end of the run
let last = length(time) - 1
let trim1 = 32*(v(xdut.trim1_5)[last] gt 0.6) + 16*(v(xdut.trim1_4)[last] gt 0.6) + 8*(v(xdut.trim1_3)[last] gt 0.6) + 4*(v(xdut.trim1_2)[last] gt 0.6) + 2*(v(xdut.trim1_1)[last] gt 0.6) + (v(xdut.trim1_0)[last] gt 0.6)
let trim2 = 32*(v(xdut.trim2_5)[last] gt 0.6) + 16*(v(xdut.trim2_4)[last] gt 0.6) + 8*(v(xdut.trim2_3)[last] gt 0.6) + 4*(v(xdut.trim2_2)[last] gt 0.6) + 2*(v(xdut.trim2_1)[last] gt 0.6) + (v(xdut.trim2_0)[last] gt 0.6)
let trim3 = 32*(v(xdut.trim3_5)[last] gt 0.6) + 16*(v(xdut.trim3_4)[last] gt 0.6) + 8*(v(xdut.trim3_3)[last] gt 0.6) + 4*(v(xdut.trim3_2)[last] gt 0.6) + 2*(v(xdut.trim3_1)[last] gt 0.6) + (v(xdut.trim3_0)[last] gt 0.6)
let trim4 = 32*(v(xdut.trim4_5)[last] gt 0.6) + 16*(v(xdut.trim4_4)[last] gt 0.6) + 8*(v(xdut.trim4_3)[last] gt 0.6) + 4*(v(xdut.trim4_2)[last] gt 0.6) + 2*(v(xdut.trim4_1)[last] gt 0.6) + (v(xdut.trim4_0)[last] gt 0.6)
echo "trim1_code = $&trim1"
echo "trim2_code = $&trim2"
echo "trim3_code = $&trim3"
echo "trim4_code = $&trim4"
set wr_singlescale
wrdata enable.txt v(vout) v(vref) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
wrdata done.txt v(done)
.endc
.end
