trim reference converter loop gain, Tian's method

vdd vdd 0 {vdd}
vref vref 0 {vref}
ven en 0 {vdd}
venb enb 0 0

* signoff includes a cell only where a deck instantiates it, so an idle bias cell
* brings in the sub-circuits that are opened here
xidle 0 vref idle1 idle2 idle3 idle4 idleok vdd 0 bias

xcore en enb vn vp run ib1 ib2 vdd 0 bias_core
xtrim en vref vn sense force it1 it2 vdd 0 bias_trimref

* probe between the force node and the amplifier input
vprobe sense force dc 0 ac 1
iprobe 0 force dc 0 ac 0

* op-amp and trim DAC input diodes as loads
xl1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 it1 it1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 it2 it2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set noaskquit
op
let vforce = v(force)
if abs(vforce - v(vref)) > 0.02
  echo "error: converter not in regulation, force node at $&vforce V"
  quit 1
end

* voltage injection, then current injection
ac dec 100 1k 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 100 1k 1g

* Middlebrook's combination of the two injections
let tv = -ac1.v(force) / ac1.v(sense)
let ti = (1 + ac2.vprobe#branch) / (-ac2.vprobe#branch)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
let dc_db = loopdb[0]
if loopmag[0] < 1
  echo "error: loop gain below one at the lowest frequency"
  quit 1
end
meas ac ugf when loopmag = 1 fall = 1
meas ac phase_ugf find loopph at = ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "dc_gain_db = $&dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc

.end
