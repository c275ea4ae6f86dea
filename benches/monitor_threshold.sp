bias supply-good thresholds on a slow supply ramp up and down, at vref of 0.7 V and at the corner's vref

* 0 to 0.95 V in 5 us, where the reference has started, then up to 1.25 V and back at 5 mV/us,
* slow enough that the comparator's delay moves a threshold by under 2 mV (checked at 1 mV/us).
* The ramp is the same at every corner: the thresholds follow vref, not the corner's supply.
vsup vsup 0 pwl(0 0 5u 0.95 65u 1.25 125u 0.95)

* vref at the top of its range, where the rising threshold comes nearest the 1.14 V minimum supply
vref7 vref7 0 0.7
xbias7 vsup vref7 ia1 ia2 ia3 ia4 ok7 vsup 0 bias

* vref of the corner, for the datasheet
vrefc vrefc 0 {vref}
xbiasc vsup vrefc ib1 ib2 ib3 ib4 okc vsup 0 bias

* op-amp and trim DAC input diodes as loads, and ok into a flip-flop input
xla1 ia1 ia1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla2 ia2 ia2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla3 ia3 ia3 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xla4 ia4 ia4 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload7 ok7 0 5f
cloadc okc 0 5f

.control
set noaskquit
* trapezoidal integration: with gear, the monitor's regenerative flip stopped 2 of 30 mismatch samples
* at slow with "timestep too small" (0 of 150 with trap, figures within 0.3 mV of gear's)
option method=trap
tran 50n 125u 0 50n
let up = (time gt 5u) * (time le 65u)
let down = time gt 65u

* ok high against half the supply; the rising threshold is the supply at the first high point of the
* ramp up, the falling one the supply at the last high point of the ramp down
let high7 = v(ok7) gt 0.5 * v(vsup)
let highc = v(okc) gt 0.5 * v(vsup)
if vecmax(high7 * up) = 0 or vecmax(highc * up) = 0
  echo "error: ok never rose on the ramp up"
  quit 1
end
if vecmax((1 - high7) * down) = 0 or vecmax((1 - highc) * down) = 0
  echo "error: ok never fell on the ramp down"
  quit 1
end
let rise7 = vecmin(high7 * up * v(vsup) + (1 - high7 * up) * 10)
let fall7 = vecmin(high7 * down * v(vsup) + (1 - high7 * down) * 10)
let hyst7 = (rise7 - fall7) * 1000
let risec = vecmin(highc * up * v(vsup) + (1 - highc * up) * 10)
let fallc = vecmin(highc * down * v(vsup) + (1 - highc * down) * 10)
let hystc = (risec - fallc) * 1000

echo "vref 0.7 V"
echo "ok_rise_v = $&rise7"
echo "ok_fall_v = $&fall7"
echo "hysteresis_mv = $&hyst7"
echo "vref of the corner"
echo "corner_rise_v = $&risec"
echo "corner_fall_v = $&fallc"
echo "corner_hysteresis_mv = $&hystc"
.endc

.end
