clockgen non-overlap and supply current


vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* clk through 50 Ohm with 0.5 ns edges, run rising after 0.25 us
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrun run_src 0 pwl(0 0 0.25u 0 0.2501u {vdd})
rrun run_src run 1k

xgen clk run p1 p1b p2 p2b ck vdd vss clockgen

* 20 switches on each phase
xs1_1 vref vref p1 p1b vdd vss tgate
xs1_2 vref vref p1 p1b vdd vss tgate
xs1_3 vref vref p1 p1b vdd vss tgate
xs1_4 vref vref p1 p1b vdd vss tgate
xs1_5 vref vref p1 p1b vdd vss tgate
xs1_6 vref vref p1 p1b vdd vss tgate
xs1_7 vref vref p1 p1b vdd vss tgate
xs1_8 vref vref p1 p1b vdd vss tgate
xs1_9 vref vref p1 p1b vdd vss tgate
xs1_10 vref vref p1 p1b vdd vss tgate
xs1_11 vref vref p1 p1b vdd vss tgate
xs1_12 vref vref p1 p1b vdd vss tgate
xs1_13 vref vref p1 p1b vdd vss tgate
xs1_14 vref vref p1 p1b vdd vss tgate
xs1_15 vref vref p1 p1b vdd vss tgate
xs1_16 vref vref p1 p1b vdd vss tgate
xs1_17 vref vref p1 p1b vdd vss tgate
xs1_18 vref vref p1 p1b vdd vss tgate
xs1_19 vref vref p1 p1b vdd vss tgate
xs1_20 vref vref p1 p1b vdd vss tgate
xs2_1 vref vref p2 p2b vdd vss tgate
xs2_2 vref vref p2 p2b vdd vss tgate
xs2_3 vref vref p2 p2b vdd vss tgate
xs2_4 vref vref p2 p2b vdd vss tgate
xs2_5 vref vref p2 p2b vdd vss tgate
xs2_6 vref vref p2 p2b vdd vss tgate
xs2_7 vref vref p2 p2b vdd vss tgate
xs2_8 vref vref p2 p2b vdd vss tgate
xs2_9 vref vref p2 p2b vdd vss tgate
xs2_10 vref vref p2 p2b vdd vss tgate
xs2_11 vref vref p2 p2b vdd vss tgate
xs2_12 vref vref p2 p2b vdd vss tgate
xs2_13 vref vref p2 p2b vdd vss tgate
xs2_14 vref vref p2 p2b vdd vss tgate
xs2_15 vref vref p2 p2b vdd vss tgate
xs2_16 vref vref p2 p2b vdd vss tgate
xs2_17 vref vref p2 p2b vdd vss tgate
xs2_18 vref vref p2 p2b vdd vss tgate
xs2_19 vref vref p2 p2b vdd vss tgate
xs2_20 vref vref p2 p2b vdd vss tgate

* logic clock load, about one flip-flop tree input
cck ck vss 50f

.control
save p1 p1b p2 p2b ck clk run vdd i(vdd)
tran 0.1n 1.5u

* A switch is off once its own p is low and its pb is high, so each gap runs from
* the later of those two edges to the earlier of the other phase's two.
let half = v(vdd)[0] / 2
meas tran p1_off when v(p1)=half fall=1 td=1.2u
meas tran p1b_off when v(p1b)=half rise=1 td=1.2u
meas tran p2_on when v(p2)=half rise=1 td=1.2u
meas tran p2b_on when v(p2b)=half fall=1 td=1.2u
meas tran p2_off when v(p2)=half fall=1 td=1.2u
meas tran p2b_off when v(p2b)=half rise=1 td=1.2u
meas tran p1_on when v(p1)=half rise=1 td=1.2u
meas tran p1b_on when v(p1b)=half fall=1 td=1.2u
let end1 = p1_off
if p1b_off > end1
  let end1 = p1b_off
end
let start2 = p2_on
if p2b_on < start2
  let start2 = p2b_on
end
let end2 = p2_off
if p2b_off > end2
  let end2 = p2b_off
end
let start1 = p1_on
if p1b_on < start1
  let start1 = p1b_on
end
let gap12 = (start2 - end1) * 1e9
let gap21 = (start1 - end2) * 1e9
echo "nonoverlap_12_ns = $&gap12"
echo "nonoverlap_21_ns = $&gap21"

meas tran supply avg i(vdd) from=0.5u to=1.5u
meas tran stopped avg i(vdd) from=0.05u to=0.2u
let supply_ua = -supply * 1e6
let stopped_ua = -stopped * 1e6
echo "supply_ua = $&supply_ua"
echo "stopped_ua = $&stopped_ua"

* both phases off while run is low
meas tran held_p1 max v(p1) from=0.05u to=0.24u
meas tran held_p2 max v(p2) from=0.05u to=0.24u
meas tran held_p1b min v(p1b) from=0.05u to=0.24u
meas tran held_p2b min v(p2b) from=0.05u to=0.24u
let held = held_p1
if held_p2 > held
  let held = held_p2
end
if vdd[0] - held_p1b > held
  let held = vdd[0] - held_p1b
end
if vdd[0] - held_p2b > held
  let held = vdd[0] - held_p2b
end
echo "stopped_worst_v = $&held"

* driver edges on the heaviest load, 10 to 90 %
meas tran p1b_fall trig v(p1b) val=0.9*vdd[0] fall=1 td=1.2u targ v(p1b) val=0.1*vdd[0] fall=1 td=1.2u
let p1b_fall_ns = p1b_fall * 1e9
echo "p1b_fall_ns = $&p1b_fall_ns"

meas tran clk_edge when v(clk)=half rise=1 td=1.2u
meas tran ck_edge when v(ck)=half rise=1 td=1.2u
let ck_delay_ns = (ck_edge - clk_edge) * 1e9
echo "ck_delay_ns = $&ck_delay_ns"
.endc

.end
