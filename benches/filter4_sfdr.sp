filter4_sfdr: fourth-order core from power-up, trim at mid-scale, one tone near 100 kHz at -6 dBFS
.include ../cells/filter4.spice
.include ../cells/section_lowq.spice
.include ../cells/section_highq.spice
.include core4.spice

* reltol and trtol as in the second order's filter_sfdr, which moved by over 1 dB at looser settings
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

* 0.25 V peak-to-peak at 100 kHz through 1 kOhm
* 100 samples 100 ns apart from 10.048 us hold one cycle, so the tone is bin 1. The slowest pole's
* time constant is 0.83 us, so the start-up transient lies below -100 dBc by then.
vtone t1 vrefs sin(0 125m 100k)
rin t1 vin 1k

xdut vin vout vref clk en ok vdd vss filter4_midtrim

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(ok)
tran 10n 20u
rusage all
wrdata vout.txt v(vout)
wrdata ok.txt v(ok)
.endc
.end
