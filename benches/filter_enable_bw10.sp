filter_enable_bw10: enable to calibrated output in the 1 MHz mode (bw 10), DC input of vref + 0.1 V
.include ../cells/filter.spice
.include calib_logic.spice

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

* bw 10
rbw1 vdd bw1 1k
xdut vin vout vref clk en vss bw1 done vdd vss filter

* next stage, 1 pF
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
save v(vout) v(vref) v(xdut.n1) v(xdut.n2) v(done) v(xdut.sel250) v(xdut.sel1m) v(xdut.selnot500)
save v(xdut.trim1_0) v(xdut.trim1_1) v(xdut.trim1_2) v(xdut.trim1_3) v(xdut.trim1_4) v(xdut.trim1_5) v(xdut.trim2_0) v(xdut.trim2_1) v(xdut.trim2_2) v(xdut.trim2_3) v(xdut.trim2_4) v(xdut.trim2_5)
* The logic's XSPICE devices cut trtol to 1 for the whole circuit. xtrtol 5 and a 10 ns step
* ceiling hold the reference run at reltol 1e-4 within a tenth of each row's window at every
* corner, with the same trim codes and done time (README, Cost of proof).
set xtrtol=5
tran 10n 18.1u
rusage all
meas tran done_t when v(done)=0.6 rise=1
let done_us = done_t*1e6
echo "done_us = $&done_us"
* trim codes that the search left, read at the end of the run
let last = length(time) - 1
let trim1 = 32*(v(xdut.trim1_5)[last] gt 0.6) + 16*(v(xdut.trim1_4)[last] gt 0.6) + 8*(v(xdut.trim1_3)[last] gt 0.6) + 4*(v(xdut.trim1_2)[last] gt 0.6) + 2*(v(xdut.trim1_1)[last] gt 0.6) + (v(xdut.trim1_0)[last] gt 0.6)
let trim2 = 32*(v(xdut.trim2_5)[last] gt 0.6) + 16*(v(xdut.trim2_4)[last] gt 0.6) + 8*(v(xdut.trim2_3)[last] gt 0.6) + 4*(v(xdut.trim2_2)[last] gt 0.6) + 2*(v(xdut.trim2_1)[last] gt 0.6) + (v(xdut.trim2_0)[last] gt 0.6)
echo "trim1_code = $&trim1"
echo "trim2_code = $&trim2"
* bank lines read at the bank ports, as 4 sel250 + 2 sel1m + selnot500, in calibration and at the end
meas tran sel250_cal find v(xdut.sel250) at=8u
meas tran sel1m_cal find v(xdut.sel1m) at=8u
meas tran selnot500_cal find v(xdut.selnot500) at=8u
let bank_cal = 4*(sel250_cal gt 0.6) + 2*(sel1m_cal gt 0.6) + (selnot500_cal gt 0.6)
let bank_run = 4*(v(xdut.sel250)[last] gt 0.6) + 2*(v(xdut.sel1m)[last] gt 0.6) + (v(xdut.selnot500)[last] gt 0.6)
echo "bank_lines_cal = $&bank_cal"
echo "bank_lines_run = $&bank_run"
set wr_singlescale
wrdata enable.txt v(vout) v(vref) v(xdut.n1) v(xdut.n2)
unset wr_singlescale
wrdata done.txt v(done)
.endc
.end
