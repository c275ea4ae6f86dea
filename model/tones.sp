tones: filter core from power-up, trim at mid-scale, four tones on a 10 us record

* no XSPICE device here, so trtol is the deck's own
.options trtol=3

* supply ramp, en tied high
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
ren vdd en 1k

* reference
vrefsrc vrefs 0 {vref}
rref vrefs vref 20

* clock through 50 Ohm
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* four tones of 30 mV through 1 kOhm
* 100 samples 100 ns apart from 4.048 us put them on bins 1, 4, 5 and 6 of the record, which
* starts about eight time constants of the slowest pole after the bias has started
vt1 t1 vrefs sin(0 30m 100k)
vt2 t2 t1 sin(0 30m 400k)
vt3 t3 t2 sin(0 30m 500k)
vt4 t4 t3 sin(0 30m 600k)
rin t4 vin 1k

xdut vin vout vref clk en ok vss vss vss vdd vss filter_midtrim

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(ok) v(vdd) i(vdd)
tran 10n 14u
rusage all
meas tran supply avg i(vdd) from=4u to=14u
meas tran level avg v(vdd) from=4u to=14u
let power = -supply*level*1000
echo "power_mw = $&power"
wrdata vout.txt v(vout)
wrdata ok.txt v(ok)
.endc
.end
