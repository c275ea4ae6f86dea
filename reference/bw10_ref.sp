bw10_ref: filter core in the 1 MHz mode from power-up, trim at mid-scale, five tones on a 10 us record, reltol 1e-4 and trtol 1
.include ../cells/filter.spice
.include ../benches/core.spice

* reference for filter_bw10 at reltol 1e-4 and trtol 1
.options reltol=1e-4 trtol=1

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

* five tones of 30 mV through 1 kOhm
* 100 samples 100 ns apart from 3.048 us put them on bins 1, 9, 10, 11 and 25. The slowest pole's
* time constant is 0.23 us here, so the record starts nine of them after the bias has started.
vt1 t1 vrefs sin(0 30m 100k)
vt2 t2 t1 sin(0 30m 900k)
vt3 t3 t2 sin(0 30m 1meg)
vt4 t4 t3 sin(0 30m 1.1meg)
vt5 t5 t4 sin(0 30m 2.5meg)
rin t5 vin 1k

* bank lines of bw 10, tied high as run is
rsel1m vdd sel1m 1k
rselnot500 vdd selnot500 1k
xdut vin vout vref clk en ok vss sel1m selnot500 vdd vss filter_midtrim

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(ok) v(vdd) i(vdd)
tran 10n 13.1u
rusage all
meas tran supply avg i(vdd) from=3u to=13u
meas tran level avg v(vdd) from=3u to=13u
let power = -supply*level*1000
echo "power_mw = $&power"
wrdata vout.txt v(vout)
wrdata ok.txt v(ok)
.endc
.end
