tones: whole filter from power-up with en high, four tones on a 10 us record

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

* four tones of 30 mV through 1 kOhm
* 100 samples 100 ns apart from 18.048 us put them on bins 1, 4, 5 and 6 of the record
vt1 t1 vrefs sin(0 30m 100k)
vt2 t2 t1 sin(0 30m 400k)
vt3 t3 t2 sin(0 30m 500k)
vt4 t4 t3 sin(0 30m 600k)
rin t4 vin 1k

xdut vin vout vref clk en done vdd vss filter

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(done) v(vdd) i(vdd)
tran 2n 28u
meas tran done_t when v(done)=0.6 rise=1
meas tran supply avg i(vdd) from=18u to=28u
meas tran level avg v(vdd) from=18u to=28u
let power = -supply*level*1000
let done_us = done_t*1e6
echo "power_mw = $&power"
echo "done_us = $&done_us"
wrdata vout.txt v(vout)
.endc
.end
