sfdr_ref: whole filter with the logic from power-up with en high, one tone near 100 kHz at -6 dBFS, reltol 1e-4
.include ../cells/filter.spice
.include ../benches/calib_logic.spice

* The default reltol leaves a floor near -70 dBc under the harmonics, so the bench tightens it.
* At tt a run at 1e-5 gave the same SFDR and second harmonic within 0.1 dB, and a third
* harmonic (-75 dBc) 2.2 dB higher.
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

* 0.25 V peak-to-peak at 100 kHz through 1 kOhm
* 200 samples 100 ns apart from 19.048 us hold exactly two cycles, so the tone is bin 2
vtone t1 vrefs sin(0 125m 100k)
rin t1 vin 1k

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
