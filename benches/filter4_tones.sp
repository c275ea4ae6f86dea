filter4_tones: fourth-order core from power-up, trim at mid-scale, seven tones on a 20 us record
.include ../cells/filter4.spice
.include ../cells/section_lowq.spice
.include ../cells/section_highq.spice
.include core4.spice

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

* seven tones through 1 kOhm
* 200 samples 100 ns apart from 8.048 us put them on bins 1, 8 to 12 and 50. The slowest pole's
* time constant is 0.83 us, so the record starts nine of them after the bias has started.
* The 2.5 MHz tone is 90 mV, so that its output (about 0.2 mV, 52 dB down) stands well above the
* distortion on the empty bins. The sum peaks at 240 mV, inside the 250 mV of full scale.
vt1 t1 vrefs sin(0 25m 50k)
vt2 t2 t1 sin(0 25m 400k)
vt3 t3 t2 sin(0 25m 450k)
vt4 t4 t3 sin(0 25m 500k)
vt5 t5 t4 sin(0 25m 550k)
vt6 t6 t5 sin(0 25m 600k)
vt7 t7 t6 sin(0 90m 2.5meg)
rin t7 vin 1k

xdut vin vout vref clk en ok vdd vss filter4_midtrim

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(ok) v(vdd) i(vdd) v(vref) v(xdut.mid) v(xdut.v1) v(xdut.v3)
tran 10n 28.1u
rusage all
meas tran supply avg i(vdd) from=8u to=28u
meas tran level avg v(vdd) from=8u to=28u
let power = -supply*level*1000
echo "power_mw = $&power"
wrdata vout.txt v(vout)
wrdata ok.txt v(ok)
set wr_singlescale
wrdata swing.txt v(vref) v(xdut.v1) v(xdut.mid) v(xdut.v3) v(vout)
.endc
.end
