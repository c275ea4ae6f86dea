bias supply-good threshold on a slow ramp, and off current

* slow supply ramp with en tied high
vdda vdda 0 pwl(0 0 100u {vdd} 110u {vdd})
xbiasa vdda vref iba1 iba2 ita1 ita2 oka vdda 0 bias

* supply up with en held low
vddb vddb 0 {vdd}
xbiasb 0 vref ibb1 ibb2 itb1 itb2 okb vddb 0 bias

* fast supply edge with en tied high
vddc vddc 0 pwl(0 0 50n {vdd})
xbiasc vddc vref ibc1 ibc2 itc1 itc2 okc vddc 0 bias

* en drops for 50 ns at 5 us on a steady supply
vddd vddd 0 {vdd}
vend end_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 5.05u 0 5.051u {vdd})
rend end_src end 1k
xbiasd end vref ibd1 ibd2 itd1 itd2 okd vddd 0 bias

vref vref 0 {vref}

* op-amp and trim DAC input diodes as loads
xla1 iba1 iba1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla2 iba2 iba2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla3 ita1 ita1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla4 ita2 ita2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb1 ibb1 ibb1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb2 ibb2 ibb2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb3 itb1 itb1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb4 itb2 itb2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmc1 ibc1 lc1 0
xlc1 lc1 lc1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc2 ibc2 ibc2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc3 itc1 itc1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc4 itc2 itc2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmd1 ibd1 ld1 0
xld1 ld1 ld1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xld2 ibd2 ibd2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xld3 itd1 itd1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xld4 itd2 itd2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cloada oka 0 5f
cloadd okd 0 5f

.control
set noaskquit
option method=gear
tran 20n 110u 0 20n
let last = length(time) - 1

* supply at which ok rises, ignoring the first 0.3 V where no logic works
let high = (v(oka) gt 0.5 * v(vdda)) * (v(vdda) gt 0.3)
if high[last] = 0
  echo "error: ok never rose on the slow ramp"
  quit 1
end
let rise = vecmin(high * time + (1 - high) * 1)
let ok_vdd = v(vdda)[last] * rise / 100u
let lows = (1 - high) * (time gt rise)
let drops = vecmax(lows)

* start-up after the fast supply edge
let ic = i(vmc1)
let fc = ic[last]
if fc < 1u
  echo "error: bias did not start after the fast supply edge"
  quit 1
end
let outc = abs(ic - fc) gt 0.05 * fc
let fast_us = (vecmax(outc * time) - 50n) * 1e6

* the en glitch must pull ok low, and the bias must come back
let vfinal = v(vddd)[last]
let glitch = (v(okd) lt 0.5 * vfinal) * (time gt 5u) * (time lt 5.2u)
let ok_glitch = vecmax(glitch)
let id = i(vmd1)
let outd = abs(id - id[last]) gt 0.05 * id[last]
let glitch_us = (vecmax(outd * time) - 5.05u) * 1e6

* every branch is off while en is low
let off_na = -i(vddb)[last] * 1e9

echo "ok_vdd = $&ok_vdd"
echo "ok_drops = $&drops"
echo "off_current_na = $&off_na"
echo "fast_edge_us = $&fast_us"
echo "ok_glitch_low = $&ok_glitch"
echo "glitch_restart_us = $&glitch_us"
.endc

.end
