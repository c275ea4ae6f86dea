opamp gain, gain-bandwidth and slew rate

* supplies and bias currents
vdd vdd 0 {vdd}
vref vref 0 {vref}
* op-amps are biased by the bias cell, as in the filter
venbias enbias 0 {vdd}
xbias_ibiasa enbias vref ibiasa spare_ibiasa_1 itrima spare_ibiasa_2 ok_ibiasa vdd 0 bias
xspare_ibiasa_1 spare_ibiasa_1 spare_ibiasa_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ibiasa_2 spare_ibiasa_2 spare_ibiasa_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
xbias_ibiass enbias vref ibiass spare_ibiass_1 itrims spare_ibiass_2 ok_ibiass vdd 0 bias
xspare_ibiass_1 spare_ibiass_1 spare_ibiass_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ibiass_2 spare_ibiass_2 spare_ibiass_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* open loop, DC set by a slow servo through rservo and cservo
vac vac vref dc 0 ac 1
rsa vac ina 1k
xol ina fba outa ibiasa itrima t0 t1 t2 t3 t4 t5 vdd 0 opamp
rservo outa fba 100meg
cservo fba vref 1
xloada outa 0 cap_cmim w=25.8u l=25.8u

* unity-gain follower for the slew rate, 0.4 V step with 0.5 ns edges
* the step stays 0.15 V above vref at the low end to keep the tail out of triode at the slow corner
vstep vstep 0 pulse({vref-0.15} {vref+0.25} 20n 0.5n 0.5n 100n 200n)
rss vstep ins 1k
xsr ins outs outs ibiass itrims t0 t1 t2 t3 t4 t5 vdd 0 opamp
xloads outs 0 cap_cmim w=25.8u l=25.8u

.control
op
let gm1 = @n.xol.xm2a.nsg13_lv_nmos[gm] + @n.xol.xm2b.nsg13_lv_nmos[gm]
let gm1_ms = gm1 * 1e3
let supply_ua = -i(vdd) * 1e6 / 2
let low = v(vref) - 0.05
let high = v(vref) + 0.15
set low = "$&low"
set high = "$&high"
echo "gm1_ms = $&gm1_ms"
echo "supply_ua = $&supply_ua"

* GB is |A| f at 5 MHz, a decade above the dominant pole, because the low gds of the kit's
* short NMOS makes the first stage leak 9 percent of gm1 at 1 MHz
ac dec 40 10 1g
let gain = mag(v(outa))
let phase = 180 / pi * cph(v(outa))
meas ac gain_5m find gain at=5e6
meas ac a0 find vdb(outa) at=10
meas ac ugf when vdb(outa)=0
meas ac phase_ugf find phase when vdb(outa)=0
let gb_mhz = gain_5m * 5
let ugf_mhz = ugf / 1e6
let pm_open_deg = 180 + phase_ugf
echo "a0_db = $&a0"
echo "gb_mhz = $&gb_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_open_deg = $&pm_open_deg"

tran 0.05n 220n
meas tran rise_lo when v(outs)=$low rise=1
meas tran rise_hi when v(outs)=$high rise=1
meas tran fall_hi when v(outs)=$high fall=1
meas tran fall_lo when v(outs)=$low fall=1
let sr_rise = 0.2 / (rise_hi - rise_lo) / 1e6
let sr_fall = 0.2 / (fall_lo - fall_hi) / 1e6
let sr = min(sr_rise, sr_fall)
echo "sr_rise_v_us = $&sr_rise"
echo "sr_fall_v_us = $&sr_fall"
echo "sr_v_us = $&sr"
.endc
.end
