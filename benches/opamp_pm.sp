opamp loop gain in each filter phase and in the calibration step

* The seventh loop is the bias cell's trim reference converter.
* Loop gain by Tian's method at each op-amp output: run 1 injects a voltage in series, run 2 a current,
* and T = (Tv Ti - 1)/(Tv + Ti + 2). The probe sees the real switch and capacitor loads on both sides.
* Branch capacitors are single cap_cmim instances of the filter's unit counts (CA 11, CB 9, cin 2,
* cfb 2, ccp 6, cdamp 5 units), and a 54 fF cap_cmim stands in for the sign buffer's coupling capacitor.
* bw picks the corner mode as the filter's input does (0, 1 and 2 for 500 kHz, 250 kHz and 1 MHz).
* Each bank group is drawn as in the filter: its units as one cap_cmim, each plate switched by a
* banksw to its branch node or to vref, and the 1 MHz groups with phase switches of their own. A
* group is placed wherever its branch is in a loop, and the far side of a branch node the loop
* leaves out is taken as vref, as for the branches themselves.
* The bank lines are low in calibration, so the unity-gain loops see the off gates in every mode.
* rdc (10 MOhm) only sets the DC level of the floating virtual ground and is gone above 100 kHz.
* At 1 GOhm the off switches' leakage at 85 C pulled the outputs 0.44 V below vref, so the
* operating point is checked before the loops are measured.

.param bw = 0

vdd vdd 0 {vdd}
vref vref 0 {vref}

* bank lines while the filter runs
vbw bwcode 0 {bw}
vsel250 sel250 0 {bw == 1 ? vdd : 0}
vsel250b sel250b 0 {bw == 1 ? 0 : vdd}
vsel1m sel1m 0 {bw == 2 ? vdd : 0}
vsel1mb sel1mb 0 {bw == 2 ? 0 : vdd}
vselnot500 selnot500 0 {bw == 1 || bw == 2 ? vdd : 0}
vselnot500b selnot500b 0 {bw == 1 || bw == 2 ? 0 : vdd}

* bank group
.subckt bank x y vref on onb vdd vss units=1
xunits px py cap_cmim w=10u l={units * 10u}
xx x px vref on onb vdd vss bankvg
xy y py vref on onb vdd vss banksw
.ends bank

* 1 MHz group, a branch of its own whose phase switches are frozen like its base branch's
.subckt group1m x y vref on onb vdd vss units=1
xunits px py cap_cmim w=10u l={units * 10u}
xx x px on onb vdd vss tgate
xy y py on onb vdd vss tgate
xxout px vref onb on vdd vss tgate
xyout py vref onb on vdd vss tgate
.ends group1m

* op-amps are biased by the bias cell, as in the filter
venbias enbias 0 {vdd}

* OA1, phase 2, integrating
xbias_ib1 enbias vref ib1 spare_ib1_1 it1 spare_ib1_2 ok_ib1 vdd 0 bias
xspare_ib1_1 spare_ib1_1 spare_ib1_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib1_2 spare_ib1_2 spare_ib1_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
x1 vref n1_1 o1 ib1 it1 0 0 0 0 0 vdd vdd 0 opamp
vt1 v1_1 o1 dc 0 ac 1
ii1 0 o1 dc 0 ac 0
rdc1 v1_1 n1_1 10meg
xca1 n1_1 v1_1 cap_cmim w=10u l=110u
xvg1_1 b1_1 n1_1 vdd 0 vdd 0 tgate
xvgr1_1 b1_1 vref 0 vdd vdd 0 tgate
xcin1 b1_1 a1_1 cap_cmim w=10u l=20u
xcfb1 b1_1 a2_1 cap_cmim w=10u l=20u
rsrc1 vref vin_1 1k
xin1 vin_1 a1_1 vdd 0 vdd 0 tgate
xinr1 a1_1 vref 0 vdd vdd 0 tgate
xfb1 vref a2_1 vdd 0 vdd 0 tgate
xfbr1 a2_1 vref 0 vdd vdd 0 tgate
xcp1 v1_1 a3_1 vdd 0 vdd 0 tgate
xcpr1 a3_1 vref 0 vdd vdd 0 tgate
xccp1 b3_1 a3_1 cap_cmim w=10u l=60u
xvg2r1 b3_1 vref vdd 0 vdd 0 tgate
xz1 v1_1 n1_1 0 vdd vdd 0 tgate
xr1 n1_1 vref 0 vdd vdd 0 tgate
xr1b n1_1 vref 0 vdd vdd 0 tgate
xr1c n1_1 vref 0 vdd vdd 0 tgate
xr1d n1_1 vref 0 vdd vdd 0 tgate
xr1e n1_1 vref 0 vdd vdd 0 tgate
xr1f n1_1 vref 0 vdd vdd 0 tgate
xr1g n1_1 vref 0 vdd vdd 0 tgate
xr1h n1_1 vref 0 vdd vdd 0 tgate
xbca1_1 n1_1 v1_1 vref selnot500 selnot500b vdd 0 bank units=1
xbca1_2 n1_1 v1_1 vref sel250 sel250b vdd 0 bank units=6
xbcin1 n1_1 vin_1 vref sel1m sel1mb vdd 0 group1m units=3
xbcfb1 n1_1 vref vref sel1m sel1mb vdd 0 group1m units=3
xbccp1 vref v1_1 vref sel1m sel1mb vdd 0 group1m units=7
xw1n n1_1 0 cparasitic c=15f
xw1v v1_1 0 cparasitic c=25f

* OA1, phase 1, holding
xbias_ib2 enbias vref ib2 spare_ib2_1 it2 spare_ib2_2 ok_ib2 vdd 0 bias
xspare_ib2_1 spare_ib2_1 spare_ib2_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib2_2 spare_ib2_2 spare_ib2_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
x2 vref n1_2 o2 ib2 it2 0 0 0 0 0 vdd vdd 0 opamp
vt2 v1_2 o2 dc 0 ac 1
ii2 0 o2 dc 0 ac 0
rdc2 v1_2 n1_2 10meg
xca2 n1_2 v1_2 cap_cmim w=10u l=110u
xvg1_2 b1_2 n1_2 0 vdd vdd 0 tgate
xvgr1_2 b1_2 vref vdd 0 vdd 0 tgate
xcp2 v1_2 a3_2 0 vdd vdd 0 tgate
xcpr2 a3_2 vref vdd 0 vdd 0 tgate
xz2 v1_2 n1_2 0 vdd vdd 0 tgate
xr2 n1_2 vref 0 vdd vdd 0 tgate
xr2b n1_2 vref 0 vdd vdd 0 tgate
xr2c n1_2 vref 0 vdd vdd 0 tgate
xr2d n1_2 vref 0 vdd vdd 0 tgate
xr2e n1_2 vref 0 vdd vdd 0 tgate
xr2f n1_2 vref 0 vdd vdd 0 tgate
xr2g n1_2 vref 0 vdd vdd 0 tgate
xr2h n1_2 vref 0 vdd vdd 0 tgate
xbca2_1 n1_2 v1_2 vref selnot500 selnot500b vdd 0 bank units=1
xbca2_2 n1_2 v1_2 vref sel250 sel250b vdd 0 bank units=6
xw2n n1_2 0 cparasitic c=15f
xw2v v1_2 0 cparasitic c=25f

* OA1, calibration unity-gain step, both phases low
xbias_ib3 enbias vref ib3 spare_ib3_1 it3 spare_ib3_2 ok_ib3 vdd 0 bias
xspare_ib3_1 spare_ib3_1 spare_ib3_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib3_2 spare_ib3_2 spare_ib3_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
x3 vref n1_3 o3 ib3 it3 0 0 0 0 0 vdd vdd 0 opamp
vt3 v1_3 o3 dc 0 ac 1
ii3 0 o3 dc 0 ac 0
xca3 n1_3 v1_3 cap_cmim w=10u l=110u
xvg1_3 b1_3 n1_3 0 vdd vdd 0 tgate
xcp3 v1_3 a3_3 0 vdd vdd 0 tgate
xz3 v1_3 n1_3 vdd 0 vdd 0 tgate
xr3 n1_3 vref 0 vdd vdd 0 tgate
xr3b n1_3 vref 0 vdd vdd 0 tgate
xr3c n1_3 vref 0 vdd vdd 0 tgate
xr3d n1_3 vref 0 vdd vdd 0 tgate
xr3e n1_3 vref 0 vdd vdd 0 tgate
xr3f n1_3 vref 0 vdd vdd 0 tgate
xr3g n1_3 vref 0 vdd vdd 0 tgate
xr3h n1_3 vref 0 vdd vdd 0 tgate
xsb3 v1_3 vref cap_cmim w=6u l=6u
xbca3_1 n1_3 v1_3 vref 0 vdd vdd 0 bank units=1
xbca3_2 n1_3 v1_3 vref 0 vdd vdd 0 bank units=6
xw3n n1_3 0 cparasitic c=15f
xw3v v1_3 0 cparasitic c=25f

* OA2, phase 1, integrating, with the 1 pF next-stage load
xbias_ib4 enbias vref ib4 spare_ib4_1 it4 spare_ib4_2 ok_ib4 vdd 0 bias
xspare_ib4_1 spare_ib4_1 spare_ib4_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib4_2 spare_ib4_2 spare_ib4_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
x4 vref n2_4 o4 ib4 it4 0 0 0 0 0 vdd vdd 0 opamp
vt4 vout_4 o4 dc 0 ac 1
ii4 0 o4 dc 0 ac 0
rdc4 vout_4 n2_4 10meg
xcb4 n2_4 vout_4 cap_cmim w=10u l=90u
xload4 vout_4 0 cap_cmim w=25.8u l=25.8u
xvg2_4 b3_4 n2_4 vdd 0 vdd 0 tgate
xvg2r4 b3_4 vref 0 vdd vdd 0 tgate
xccp4 b3_4 a3_4 cap_cmim w=10u l=60u
xcpr4 a3_4 vref vdd 0 vdd 0 tgate
xcp4 vref a3_4 0 vdd vdd 0 tgate
xcdamp4 b3_4 a4_4 cap_cmim w=10u l=50u
xdamp4 vout_4 a4_4 vdd 0 vdd 0 tgate
xdampr4 a4_4 vref 0 vdd vdd 0 tgate
xfb4 vout_4 a2_4 0 vdd vdd 0 tgate
xfbr4 a2_4 vref vdd 0 vdd 0 tgate
xz4 vout_4 n2_4 0 vdd vdd 0 tgate
xr4 n2_4 vref 0 vdd vdd 0 tgate
xr4b n2_4 vref 0 vdd vdd 0 tgate
xr4c n2_4 vref 0 vdd vdd 0 tgate
xr4d n2_4 vref 0 vdd vdd 0 tgate
xr4e n2_4 vref 0 vdd vdd 0 tgate
xr4f n2_4 vref 0 vdd vdd 0 tgate
xr4g n2_4 vref 0 vdd vdd 0 tgate
xr4h n2_4 vref 0 vdd vdd 0 tgate
xbcb4 n2_4 vout_4 vref sel250 sel250b vdd 0 bank units=15
xbccp4 n2_4 vref vref sel1m sel1mb vdd 0 group1m units=7
xbcdamp4_1 b3_4 a4_4 vref selnot500 selnot500b vdd 0 bank units=1
xbcdamp4_2 n2_4 vout_4 vref sel1m sel1mb vdd 0 group1m units=7
xw4n n2_4 0 cparasitic c=15f
xw4v vout_4 0 cparasitic c=25f

* OA2, phase 2, holding, with cfb on the first integrator's virtual ground (taken as vref)
xbias_ib5 enbias vref ib5 spare_ib5_1 it5 spare_ib5_2 ok_ib5 vdd 0 bias
xspare_ib5_1 spare_ib5_1 spare_ib5_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib5_2 spare_ib5_2 spare_ib5_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
x5 vref n2_5 o5 ib5 it5 0 0 0 0 0 vdd vdd 0 opamp
vt5 vout_5 o5 dc 0 ac 1
ii5 0 o5 dc 0 ac 0
rdc5 vout_5 n2_5 10meg
xcb5 n2_5 vout_5 cap_cmim w=10u l=90u
xload5 vout_5 0 cap_cmim w=25.8u l=25.8u
xvg2_5 b3_5 n2_5 0 vdd vdd 0 tgate
xvg2r5 b3_5 vref vdd 0 vdd 0 tgate
xdamp5 vout_5 a4_5 0 vdd vdd 0 tgate
xdampr5 a4_5 vref vdd 0 vdd 0 tgate
xfb5 vout_5 a2_5 vdd 0 vdd 0 tgate
xfbr5 a2_5 vref 0 vdd vdd 0 tgate
xcfb5 b1_5 a2_5 cap_cmim w=10u l=20u
xvg1_5 b1_5 vref vdd 0 vdd 0 tgate
xz5 vout_5 n2_5 0 vdd vdd 0 tgate
xr5 n2_5 vref 0 vdd vdd 0 tgate
xr5b n2_5 vref 0 vdd vdd 0 tgate
xr5c n2_5 vref 0 vdd vdd 0 tgate
xr5d n2_5 vref 0 vdd vdd 0 tgate
xr5e n2_5 vref 0 vdd vdd 0 tgate
xr5f n2_5 vref 0 vdd vdd 0 tgate
xr5g n2_5 vref 0 vdd vdd 0 tgate
xr5h n2_5 vref 0 vdd vdd 0 tgate
xbcb5 n2_5 vout_5 vref sel250 sel250b vdd 0 bank units=15
xbcfb5 vref vout_5 vref sel1m sel1mb vdd 0 group1m units=3
xw5n n2_5 0 cparasitic c=15f
xw5v vout_5 0 cparasitic c=25f

* OA2, calibration unity-gain step, both phases low
xbias_ib6 enbias vref ib6 spare_ib6_1 it6 spare_ib6_2 ok_ib6 vdd 0 bias
xspare_ib6_1 spare_ib6_1 spare_ib6_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib6_2 spare_ib6_2 spare_ib6_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
x6 vref n2_6 o6 ib6 it6 0 0 0 0 0 vdd vdd 0 opamp
vt6 vout_6 o6 dc 0 ac 1
ii6 0 o6 dc 0 ac 0
xcb6 n2_6 vout_6 cap_cmim w=10u l=90u
xload6 vout_6 0 cap_cmim w=25.8u l=25.8u
xvg2_6 b3_6 n2_6 0 vdd vdd 0 tgate
xdamp6 vout_6 a4_6 0 vdd vdd 0 tgate
xfb6 vout_6 a2_6 0 vdd vdd 0 tgate
xz6 vout_6 n2_6 vdd 0 vdd 0 tgate
xr6 n2_6 vref 0 vdd vdd 0 tgate
xr6b n2_6 vref 0 vdd vdd 0 tgate
xr6c n2_6 vref 0 vdd vdd 0 tgate
xr6d n2_6 vref 0 vdd vdd 0 tgate
xr6e n2_6 vref 0 vdd vdd 0 tgate
xr6f n2_6 vref 0 vdd vdd 0 tgate
xr6g n2_6 vref 0 vdd vdd 0 tgate
xr6h n2_6 vref 0 vdd vdd 0 tgate
xsb6 vout_6 vref cap_cmim w=6u l=6u
xbcb6 n2_6 vout_6 vref 0 vdd vdd 0 bank units=15
xw6n n2_6 0 cparasitic c=15f
xw6v vout_6 0 cparasitic c=25f

* trim reference converter, opened between its force and sense nodes
venb enb 0 0
xcore7 enbias enb vn7 vp7 run7 ib7a ib7b vdd 0 bias_core
xtrim7 enbias vref vn7 sense7 o7 it7a it7b gate7 vdd 0 bias_trimref
vt7 sense7 o7 dc 0 ac 1
ii7 0 o7 dc 0 ac 0
xl7a ib7a ib7a 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl7b ib7b ib7b 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl7c it7a it7a 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl7d it7b it7b 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
op
let code = v(bwcode)
if abs(code * (code - 1) * (code - 2)) > 1e-6
  echo "error: bw of $&code is not 0, 1 or 2"
  quit 1
end
let force = v(o7)
if abs(force - v(vref)) > 0.02
  echo "error: trim reference converter not in regulation, force node at $&force V"
  quit 1
end
foreach node v1_1 v1_2 v1_3 vout_4 vout_5 vout_6
  let level = v($node) - v(vref)
  if abs(level) > 0.03
    echo "error: $node sits $&level V from vref"
    quit 1
  end
end

* voltage injection
ac dec 40 1k 2g
let vn1 = v(v1_1)
let vo1 = v(o1)
let vn2 = v(v1_2)
let vo2 = v(o2)
let vn3 = v(v1_3)
let vo3 = v(o3)
let vn4 = v(vout_4)
let vo4 = v(o4)
let vn5 = v(vout_5)
let vo5 = v(o5)
let vn6 = v(vout_6)
let vo6 = v(o6)
let vn7 = v(sense7)
let vo7 = v(o7)
set voltage = $curplot

* current injection
alter vt1 ac = 0
alter vt2 ac = 0
alter vt3 ac = 0
alter vt4 ac = 0
alter vt5 ac = 0
alter vt6 ac = 0
alter vt7 ac = 0
alter ii1 ac = 1
alter ii2 ac = 1
alter ii3 ac = 1
alter ii4 ac = 1
alter ii5 ac = 1
alter ii6 ac = 1
alter ii7 ac = 1
ac dec 40 1k 2g

* loop gain and margin
foreach k 1 2 3 4 5 6 7
  let in = -i(vt$k)
  let tv = -{$voltage}.vo$k / {$voltage}.vn$k
  let ti = -(in - 1) / in
  let t$k = (tv * ti - 1) / (tv + ti + 2)
  let tdb$k = db(t$k)
  let tph$k = 180 / pi * cph(t$k)
  meas ac ugf$k when tdb$k=0 fall=1
  meas ac ph$k find tph$k when tdb$k=0 fall=1
  let pm = 180 + ph$k
  let ugf_mhz = ugf$k / 1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
end
.endc
.end
