signbuf sign decisions and idle current

.param rate=0.5e3

vdd vdd 0 {vdd}
vss vss 0 0

* Two decisions, the input ramping up in the first and down in the second,
* then the buffer parked (cal = zero = 0) for the idle current.
* The 0.5 mV/us ramps move the input only 0.7 mV, within reach of switch injection and
* leakage at some corner, so they are counted apart from the 5 and 50 mV/us ones.
vcal cal_src 0 pwl(0 0 0.1u 0 0.1001u {vdd} 3.3u {vdd} 3.3001u 0)
rcal cal_src cal 200
vzero zero_src 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.3u {vdd} 0.3001u 0 1.7u 0 1.7001u {vdd} 1.9u {vdd} 1.9001u 0 3.3u 0)
rzero zero_src zero 200
vin in_src 0 pwl(0 {vref} 0.3u {vref} 1.7u {vref+rate*1.4u} 1.9u {vref+rate*1.4u} 3.3u {vref})
rin in_src in 1k

xsign in zero cal out vdd vss signbuf
cout out vss 5f

.control
let wrong = 0
let wrong_small = 0
let margin = 1
foreach slope 0.5e3 -0.5e3 5e3 -5e3 50e3 -50e3
  alterparam rate = $slope
  reset
  tran 1n 5u
  meas tran first find v(out) at=1.69u
  meas tran second find v(out) at=3.29u
  let half = v(vdd)[0] / 2
  let up = first gt half
  let down = second gt half
  if $slope > 0
    let miss = (1 - up) + down
  else
    let miss = up + (1 - down)
  end
  if abs($slope) < 1e3
    let wrong_small = wrong_small + miss
  else
    let wrong = wrong + miss
    if abs(first - half) < margin
      let margin = abs(first - half)
    end
    if abs(second - half) < margin
      let margin = abs(second - half)
    end
  end
  meas tran idle avg i(vdd) from=4u to=5u
  let idle_na = -idle * 1e9
  echo "slope $slope V/s: out $&first then $&second, idle $&idle_na nA"
end
echo "wrong_signs = $&wrong"
echo "wrong_signs_small = $&wrong_small"
echo "out_margin_v = $&margin"
echo "idle_current_na = $&idle_na"
.endc

.end
