filter_psrr: 10 mV of 100 kHz ripple on the supply to the sampled output, input at vref
.include ../cells/filter.spice
.include core.spice

* The core runs from power-up with the trim codes at mid-scale and no calibration, which moves
* only the offsets; the ripple rides on the supply of every block, as it would from a shared rail.
.options trtol=3

* supply ramp, then 10 mV peak of ripple
vramp vdd0 0 pwl(0 0 0.5u {vdd})
vripple vdd vdd0 sin(0 10m 100k)
vss vss 0 0
ren vdd en 1k

* reference
vrefsrc vrefs 0 {vref}
rref vrefs vref 20

* clock through 50 Ohm
vclk clks 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clks clk 50

* input at vref through 1 kOhm
rin vrefs vin 1k

* 100 samples from 4.048 us hold one ripple period, about eight time constants of the slowest pole
* after the bias has started
xdut vin vout vref clk en ok vss vss vss vdd vss filter_midtrim

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(ok)
tran 10n 14u
rusage all
wrdata vout.txt v(vout)
wrdata ok.txt v(ok)
.endc
.end
