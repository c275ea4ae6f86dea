clockgen advance, non-overlap and supply current with filter4's switch loads


vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}

* clk through 50 Ohm with 0.5 ns edges, run rising after 0.25 us
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrun run_src 0 pwl(0 0 0.25u 0 0.2501u {vdd})
rrun run_src run 1k

xgen clk run p1 p1b p2 p2b p1a p1ab p2a p2ab ck vdd vss clockgen

* eight switches on each late phase and four on each advanced one, as in filter4's two sections
xs1_1 vref vref p1 p1b vdd vss tgate
xs1_2 vref vref p1 p1b vdd vss tgate
xs1_3 vref vref p1 p1b vdd vss tgate
xs1_4 vref vref p1 p1b vdd vss tgate
xs1_5 vref vref p1 p1b vdd vss tgate
xs1_6 vref vref p1 p1b vdd vss tgate
xs1_7 vref vref p1 p1b vdd vss tgate
xs1_8 vref vref p1 p1b vdd vss tgate
xs1a_1 vref vref p1a p1ab vdd vss tgate
xs1a_2 vref vref p1a p1ab vdd vss tgate
xs1a_3 vref vref p1a p1ab vdd vss tgate
xs1a_4 vref vref p1a p1ab vdd vss tgate
xs2_1 vref vref p2 p2b vdd vss tgate
xs2_2 vref vref p2 p2b vdd vss tgate
xs2_3 vref vref p2 p2b vdd vss tgate
xs2_4 vref vref p2 p2b vdd vss tgate
xs2_5 vref vref p2 p2b vdd vss tgate
xs2_6 vref vref p2 p2b vdd vss tgate
xs2_7 vref vref p2 p2b vdd vss tgate
xs2_8 vref vref p2 p2b vdd vss tgate
xs2a_1 vref vref p2a p2ab vdd vss tgate
xs2a_2 vref vref p2a p2ab vdd vss tgate
xs2a_3 vref vref p2a p2ab vdd vss tgate
xs2a_4 vref vref p2a p2ab vdd vss tgate

* logic clock load, about one flip-flop tree input
cck ck vss 50f

.control
save p1 p1b p1a p1ab p2 p2b p2a p2ab ck clk run vdd i(vdd)
tran 0.1n 1.5u

* edges, advance and non-overlap are read by measure/clockphases.py
set wr_singlescale
wrdata phases.txt v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) v(vdd)

meas tran supply avg i(vdd) from=0.5u to=1.5u
meas tran stopped avg i(vdd) from=0.05u to=0.2u
let supply_ua = -supply * 1e6
let stopped_ua = -stopped * 1e6
echo "supply_ua = $&supply_ua"
echo "stopped_ua = $&stopped_ua"

* both phases off while run is low
meas tran held_p1 max v(p1) from=0.05u to=0.24u
meas tran held_p2 max v(p2) from=0.05u to=0.24u
meas tran held_p1a max v(p1a) from=0.05u to=0.24u
meas tran held_p2a max v(p2a) from=0.05u to=0.24u
meas tran held_p1b min v(p1b) from=0.05u to=0.24u
meas tran held_p2b min v(p2b) from=0.05u to=0.24u
meas tran held_p1ab min v(p1ab) from=0.05u to=0.24u
meas tran held_p2ab min v(p2ab) from=0.05u to=0.24u
let held = held_p1
if held_p2 > held
  let held = held_p2
end
if held_p1a > held
  let held = held_p1a
end
if held_p2a > held
  let held = held_p2a
end
if vdd[0] - held_p1b > held
  let held = vdd[0] - held_p1b
end
if vdd[0] - held_p2b > held
  let held = vdd[0] - held_p2b
end
if vdd[0] - held_p1ab > held
  let held = vdd[0] - held_p1ab
end
if vdd[0] - held_p2ab > held
  let held = vdd[0] - held_p2ab
end
echo "stopped_worst_v = $&held"

* driver edges on the heaviest load, 10 to 90 %
meas tran p1b_fall trig v(p1b) val=0.9*vdd[0] fall=1 td=1.2u targ v(p1b) val=0.1*vdd[0] fall=1 td=1.2u
let p1b_fall_ns = p1b_fall * 1e9
echo "p1b_fall_ns = $&p1b_fall_ns"

let half = v(vdd)[0] / 2
meas tran clk_edge when v(clk)=half rise=1 td=1.2u
meas tran ck_edge when v(ck)=half rise=1 td=1.2u
let ck_delay_ns = (ck_edge - clk_edge) * 1e9
echo "ck_delay_ns = $&ck_delay_ns"
.endc

.end
