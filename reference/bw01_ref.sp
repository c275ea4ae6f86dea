bw01_ref: filter core in the 250 kHz mode from power-up, trim at mid-scale, five tones on a 20 us record, reltol 1e-4 and trtol 1
.include ../cells/filter.spice
.include ../benches/core.spice

* reference for filter_bw01 at reltol 1e-4 and trtol 1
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
* 200 samples 100 ns apart from 7.248 us put them on bins 1, 4, 5, 6 and 13. The slowest pole's
* time constant is 0.9 us here, so the record starts seven of them after the bias has started.
vt1 t1 vrefs sin(0 30m 50k)
vt2 t2 t1 sin(0 30m 200k)
vt3 t3 t2 sin(0 30m 250k)
vt4 t4 t3 sin(0 30m 300k)
vt5 t5 t4 sin(0 30m 650k)
rin t5 vin 1k

* bank lines of bw 01, tied high as run is
rsel250 vdd sel250 1k
rselnot500 vdd selnot500 1k
xdut vin vout vref clk en ok sel250 vss selnot500 vdd vss filter_midtrim

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(ok) v(vdd) i(vdd)
tran 10n 27.2u
rusage all
meas tran supply avg i(vdd) from=7u to=27u
meas tran level avg v(vdd) from=7u to=27u
let power = -supply*level*1000
echo "power_mw = $&power"
wrdata vout.txt v(vout)
wrdata ok.txt v(ok)
.endc
.end
