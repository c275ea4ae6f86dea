bias start-up after a supply ramp and after enable

* case A: supply ramps from zero in 2 us with en tied high
vdda vdda 0 pwl(0 0 2u {vdd})
xbiasa vdda vref iba1 iba2 ita1 ita2 oka vdda 0 bias

* case B: supply up, en rises at 3 us through 1 kOhm with a 1 ns edge
vddb vddb 0 {vdd}
ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_src en_b 1k
xbiasb en_b vref ibb1 ibb2 itb1 itb2 okb vddb 0 bias

vref vref 0 {vref}

* op-amp and trim DAC input diodes as loads
vma1 iba1 la1 0
vma3 ita1 la3 0
xla1 la1 la1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla2 iba2 iba2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla3 la3 la3 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla4 ita2 ita2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmb1 ibb1 lb1 0
vmb3 itb1 lb3 0
xlb1 lb1 lb1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb2 ibb2 ibb2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb3 lb3 lb3 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb4 itb2 itb2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load the ok lines like a flip-flop input
cloada oka 0 5f
cloadb okb 0 5f

.control
set noaskquit
option method=gear
tran 2n 12u 0 5n
let last = length(time) - 1
let vfinal = v(vddb)[last]

* the reference counts as started when ibias1 stays within 5% of its value at the end
let ia = i(vma1)
let ib = i(vmb1)
let fa = ia[last]
let fb = ib[last]
if fa < 1u or fb < 1u
  echo "error: bias reference did not start, ibias1 is $&fa A and $&fb A"
  quit 1
end
let outa = abs(ia - fa) gt 0.05 * fa
let outb = abs(ib - fb) gt 0.05 * fb
let ta = (vecmax(outa * time) - 2u) * 1e6
let tb = (vecmax(outb * time) - 3u) * 1e6
* a reference that settles while the supply is still ramping counts as zero delay
if ta < 0
  echo "case A settled $&ta us before the ramp ended"
  let ta = 0
end
let ua = fa * 1e6
let ub = fb * 1e6
let ta1 = i(vma3)[last] * 1e6
let tb1 = i(vmb3)[last] * 1e6

* itrim1 of case B, which must be ready before the first calibration decision
let jb = i(vmb3)
let outj = abs(jb - jb[last]) gt 0.05 * jb[last]
let tj = (vecmax(outj * time) - 3u) * 1e6

* ok rising time and the supply at that moment, ignoring the first 0.3 V where no logic works
let higha = (v(oka) gt 0.5 * v(vdda)) * (v(vdda) gt 0.3)
let highb = v(okb) gt 0.5 * vfinal
if higha[last] = 0 or highb[last] = 0
  echo "error: ok never rose"
  quit 1
end
let oka_t = vecmin(higha * time + (1 - higha) * 1)
let okb_t = vecmin(highb * time + (1 - highb) * 1)
let oka_us = oka_t * 1e6
let okb_us = (okb_t - 3u) * 1e6
let oka_vdd = vfinal * oka_t / 2u
if oka_t ge 2u
  let oka_vdd = vfinal
end

echo "case A, supply ramp"
echo "t_start_us = $&ta"
echo "ibias1_ua = $&ua"
echo "itrim1_ua = $&ta1"
echo "ok_us = $&oka_us"
echo "ok_vdd = $&oka_vdd"
echo "case B, enable"
echo "t_start_us = $&tb"
echo "ibias1_ua = $&ub"
echo "itrim1_ua = $&tb1"
echo "ok_us = $&okb_us"
echo "t_trim_us = $&tj"
.endc

.end
