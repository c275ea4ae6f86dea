calib co-simulation bit order

.include calib_logic.spice


vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* clock and controls through real source impedances
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src ck 50
ven en_src 0 pwl(0 0 10n {vdd})
ren en_src en 1k
vok ok_src 0 pwl(0 0 200n 0 201n {vdd})
rok ok_src ok 1k

* sign1 alternates over pairs of decisions, sign2 is its complement,
* so the codes end at 101010 (42) and 010101 (21) when the order is right
vsign1 s1_src 0 pulse(0 {vdd} 4.2u 1n 1n 1.6u 3.2u)
rsign1 s1_src sign1 1k
vsign2 s2_src 0 pulse({vdd} 0 4.2u 1n 1n 1.6u 3.2u)
rsign2 s2_src sign2 1k
csign1 sign1 vss 10f
csign2 sign2 vss 10f

xlogic ck en ok sign1 sign2 vss vss
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5
+ cal zero run done sel250 sel1m selnot500 vdd vss calib_logic

.control
save ck cal zero run done t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 vdd
tran 1n 14u

* codes read as binary numbers from the analog lines
let half = v(vdd)[length(v(vdd)) - 1] / 2
let last = length(v(done)) - 1
let code1 = (v(t1_0)[last] gt half) + 2*(v(t1_1)[last] gt half) + 4*(v(t1_2)[last] gt half) + 8*(v(t1_3)[last] gt half) + 16*(v(t1_4)[last] gt half) + 32*(v(t1_5)[last] gt half)
let code2 = (v(t2_0)[last] gt half) + 2*(v(t2_1)[last] gt half) + 4*(v(t2_2)[last] gt half) + 8*(v(t2_3)[last] gt half) + 16*(v(t2_4)[last] gt half) + 32*(v(t2_5)[last] gt half)
echo "trim1_code = $&code1"
echo "trim2_code = $&code2"

* sequence timing
meas tran cal_rise when v(cal)=half rise=1
meas tran cal_fall when v(cal)=half fall=1
meas tran zero_fall when v(zero)=half fall=1
meas tran run_rise when v(run)=half rise=1
meas tran done_rise when v(done)=half rise=1
let cal_cycles = (cal_fall - cal_rise) / 100n
let zero_cycles = (zero_fall - cal_rise) / 100n
let done_us = done_rise * 1e6
echo "cal_cycles = $&cal_cycles"
echo "first_zero_cycles = $&zero_cycles"
echo "done_us = $&done_us"
.endc

.end
