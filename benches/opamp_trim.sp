opamp trim reach and step

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

vdd vdd 0 {vdd}
vref vref 0 {vref}
* op-amps are biased by the bias cell, as in the filter
venbias enbias 0 {vdd}
xbias_ibias enbias vref ibias spare_ibias_1 itrim spare_ibias_2 ok_ibias vdd 0 bias
xspare_ibias_1 spare_ibias_1 spare_ibias_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ibias_2 spare_ibias_2 spare_ibias_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u

vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}

xdut vref out out ibias itrim t0 t1 t2 t3 t4 t5 vdd 0 opamp
xload out 0 cap_cmim w=25.8u l=25.8u

.control
* code 32
op
let mid = (v(out) - v(vref)) * 1e3
set mid = "$&mid"

* code 0
alterparam b5=0
reset
op
let low = (v(out) - v(vref)) * 1e3
set low = "$&low"

* code 63
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
let high = (v(out) - v(vref)) * 1e3
set high = "$&high"

* a higher code pulls the offset down, so each reach is positive when that side works
* plots change with every op, so the three offsets travel as variables
let reach_up = $low - $mid
let reach_down = $mid - $high
let halfspan = min(reach_up, reach_down)
let step = ($low - $high) / 63
echo "vos0_mv = $low"
echo "vos32_mv = $mid"
echo "vos63_mv = $high"
echo "halfspan_mv = $&halfspan"
echo "step_mv = $&step"
.endc
.end
