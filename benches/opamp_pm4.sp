filter4 op-amp loop gain in each phase and in the calibration step

* Loop gain by Tian's method as in opamp_pm.sp. Run 1 injects a voltage in series at each op-amp
* output, run 2 a current, and T = (Tv Ti - 1)/(Tv + Ti + 2).
* Each loop has a bias4 of its own, so that all thirteen probes can be driven at once without
* coupling through shared bias lines.
* The far side of a branch node that a loop leaves out is taken as vref. That covers the other
* op-amp's virtual ground or output and the high-Q virtual ground behind its input branch. The
* input of either section is 1 kOhm to vref.
* rdc (10 MOhm) only sets the DC level of the floating virtual ground and is gone above 100 kHz.

vdd vdd 0 {vdd}
vref vref 0 {vref}

* op-amp with its own bias4, mid-scale trim
* The spare outputs are loaded by copies of the op-amp's bias and trim input devices.
.subckt biased_opamp inn out vref vdd
xbias vdd vref ib spare_ib2 spare_ib3 spare_ib4 it spare_it2 spare_it3 spare_it4 ok vdd 0 bias4
xspare_ib2 spare_ib2 spare_ib2 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib3 spare_ib3 spare_ib3 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ib4 spare_ib4 spare_ib4 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_it2 spare_it2 spare_it2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
xspare_it3 spare_it3 spare_it3 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
xspare_it4 spare_it4 spare_it4 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
xoa vref inn out ib it 0 0 0 0 0 vdd vdd 0 opamp
.ends biased_opamp

* zero switch and the eight switches to vref
* The switches to vref are open in both phases and in the unity-gain step.
.subckt calswitches v n vref zero zerob vdd
xz v n zero zerob vdd 0 tgate
xr1 n vref 0 vdd vdd 0 tgate
xr2 n vref 0 vdd vdd 0 tgate
xr3 n vref 0 vdd vdd 0 tgate
xr4 n vref 0 vdd vdd 0 tgate
xr5 n vref 0 vdd vdd 0 tgate
xr6 n vref 0 vdd vdd 0 tgate
xr7 n vref 0 vdd vdd 0 tgate
xr8 n vref 0 vdd vdd 0 tgate
.ends calswitches

* OA1 in phase 2, integrating
.subckt oa1_phase2 out v vref vdd ca=11 ccp=6
xoa n1 out vref vdd biased_opamp
rdc v n1 10meg
xca n1 v cap_cmim w=10u l={ca * 10u}
xvg1 b1 n1 vdd 0 vdd 0 tgate
xvg1ref b1 vref 0 vdd vdd 0 tgate
xcin b1 a1 cap_cmim w=10u l=20u
xcfb b1 a2 cap_cmim w=10u l=20u
rsrc vref vin 1k
xin vin a1 vdd 0 vdd 0 tgate
xinref a1 vref 0 vdd vdd 0 tgate
xfb vref a2 vdd 0 vdd 0 tgate
xfbref a2 vref 0 vdd vdd 0 tgate
xcp v a3 vdd 0 vdd 0 tgate
xcpref a3 vref 0 vdd vdd 0 tgate
xccp b3 a3 cap_cmim w=10u l={ccp * 10u}
xvg2ref b3 vref vdd 0 vdd 0 tgate
xcal v n1 vref 0 vdd vdd calswitches
xwn1 n1 0 cparasitic c=15f
xwv v 0 cparasitic c=25f
xwa1 a1 0 cparasitic c=10f
xwa2 a2 0 cparasitic c=10f
xwb1 b1 0 cparasitic c=10f
xwa3 a3 0 cparasitic c=10f
.ends oa1_phase2

* OA1 in phase 1, holding
.subckt oa1_phase1 out v vref vdd ca=11
xoa n1 out vref vdd biased_opamp
rdc v n1 10meg
xca n1 v cap_cmim w=10u l={ca * 10u}
xvg1 b1 n1 0 vdd vdd 0 tgate
xvg1ref b1 vref vdd 0 vdd 0 tgate
xcp v a3 0 vdd vdd 0 tgate
xcpref a3 vref vdd 0 vdd 0 tgate
xcal v n1 vref 0 vdd vdd calswitches
xwn1 n1 0 cparasitic c=15f
xwv v 0 cparasitic c=25f
.ends oa1_phase1

* OA1 in the calibration unity-gain step, both phases low
* A 54 fF capacitor stands in for the sign buffer's coupling capacitor.
.subckt oa1_cal out v vref vdd ca=11
xoa n1 out vref vdd biased_opamp
xca n1 v cap_cmim w=10u l={ca * 10u}
xvg1 b1 n1 0 vdd vdd 0 tgate
xcp v a3 0 vdd vdd 0 tgate
xcal v n1 vref vdd 0 vdd calswitches
xsign v vref cap_cmim w=6u l=6u
xwn1 n1 0 cparasitic c=15f
xwv v 0 cparasitic c=25f
xwb1 b1 0 cparasitic c=10f
xwa3 a3 0 cparasitic c=10f
.ends oa1_cal

* OA2 in phase 1, integrating
.subckt oa2_phase1 out v vref vdd cb=9 ccp=6 cdamp=5
xoa n2 out vref vdd biased_opamp
rdc v n2 10meg
xcb n2 v cap_cmim w=10u l={cb * 10u}
xvg2 b3 n2 vdd 0 vdd 0 tgate
xvg2ref b3 vref 0 vdd vdd 0 tgate
xccp b3 a3 cap_cmim w=10u l={ccp * 10u}
xcp vref a3 0 vdd vdd 0 tgate
xcpref a3 vref vdd 0 vdd 0 tgate
xcdamp b3 a4 cap_cmim w=10u l={cdamp * 10u}
xdamp v a4 vdd 0 vdd 0 tgate
xdampref a4 vref 0 vdd vdd 0 tgate
xfb v a2 0 vdd vdd 0 tgate
xfbref a2 vref vdd 0 vdd 0 tgate
xcal v n2 vref 0 vdd vdd calswitches
xwn2 n2 0 cparasitic c=15f
xwv v 0 cparasitic c=25f
xwb3 b3 0 cparasitic c=10f
xwa3 a3 0 cparasitic c=10f
xwa4 a4 0 cparasitic c=10f
xwa2 a2 0 cparasitic c=10f
.ends oa2_phase1

* OA2 in phase 2, holding, with its section's feedback branch on the first virtual ground
.subckt oa2_phase2 out v vref vdd cb=9
xoa n2 out vref vdd biased_opamp
rdc v n2 10meg
xcb n2 v cap_cmim w=10u l={cb * 10u}
xvg2 b3 n2 0 vdd vdd 0 tgate
xvg2ref b3 vref vdd 0 vdd 0 tgate
xdamp v a4 0 vdd vdd 0 tgate
xdampref a4 vref vdd 0 vdd 0 tgate
xfb v a2 vdd 0 vdd 0 tgate
xfbref a2 vref 0 vdd vdd 0 tgate
xcfb b1 a2 cap_cmim w=10u l=20u
xvg1 b1 vref vdd 0 vdd 0 tgate
xcal v n2 vref 0 vdd vdd calswitches
xwn2 n2 0 cparasitic c=15f
xwv v 0 cparasitic c=25f
xwa4 a4 0 cparasitic c=10f
xwa2 a2 0 cparasitic c=10f
xwb1 b1 0 cparasitic c=10f
.ends oa2_phase2

* OA2 in the calibration unity-gain step, both phases low
.subckt oa2_cal out v vref vdd cb=9
xoa n2 out vref vdd biased_opamp
xcb n2 v cap_cmim w=10u l={cb * 10u}
xvg2 b3 n2 0 vdd vdd 0 tgate
xdamp v a4 0 vdd vdd 0 tgate
xfb v a2 0 vdd vdd 0 tgate
xcal v n2 vref vdd 0 vdd calswitches
xsign v vref cap_cmim w=6u l=6u
xwn2 n2 0 cparasitic c=15f
xwv v 0 cparasitic c=25f
xwb3 b3 0 cparasitic c=10f
xwa4 a4 0 cparasitic c=10f
xwa2 a2 0 cparasitic c=10f
.ends oa2_cal

* high-Q input branch and the 20 fF wire on mid, the low-Q section's output load
* The sample gates stand for phase 2 and its advanced copy, the park gates for phase 1.
.subckt next_input mid vref sample sampleb park parkb vdd
xin mid a1 sample sampleb vdd 0 tgate
xinref a1 vref park parkb vdd 0 tgate
xcin b1 a1 cap_cmim w=10u l=20u
xvg1 b1 vref sample sampleb vdd 0 tgate
xvg1ref b1 vref park parkb vdd 0 tgate
xwmid mid 0 cparasitic c=20f
xwa1 a1 0 cparasitic c=10f
xwb1 b1 0 cparasitic c=10f
.ends next_input

* low-Q section, OA1 (CA 13, ccp 11 units)
xoa1p2 out_oa1p2 net_oa1p2 vref vdd oa1_phase2 ca=13 ccp=11
vt_oa1p2 net_oa1p2 out_oa1p2 dc 0 ac 1
ii_oa1p2 0 out_oa1p2 dc 0 ac 0

xoa1p1 out_oa1p1 net_oa1p1 vref vdd oa1_phase1 ca=13
vt_oa1p1 net_oa1p1 out_oa1p1 dc 0 ac 1
ii_oa1p1 0 out_oa1p1 dc 0 ac 0

xoa1cal out_oa1cal net_oa1cal vref vdd oa1_cal ca=13
vt_oa1cal net_oa1cal out_oa1cal dc 0 ac 1
ii_oa1cal 0 out_oa1cal dc 0 ac 0

* low-Q section, OA2 (CB 13, ccp 11, cdamp 10 units), loaded by the high-Q input branch
xoa2p1 out_oa2p1 net_oa2p1 vref vdd oa2_phase1 cb=13 ccp=11 cdamp=10
xnext_oa2p1 net_oa2p1 vref 0 vdd vdd 0 vdd next_input
vt_oa2p1 net_oa2p1 out_oa2p1 dc 0 ac 1
ii_oa2p1 0 out_oa2p1 dc 0 ac 0

xoa2p2 out_oa2p2 net_oa2p2 vref vdd oa2_phase2 cb=13
xnext_oa2p2 net_oa2p2 vref vdd 0 0 vdd vdd next_input
vt_oa2p2 net_oa2p2 out_oa2p2 dc 0 ac 1
ii_oa2p2 0 out_oa2p2 dc 0 ac 0

xoa2cal out_oa2cal net_oa2cal vref vdd oa2_cal cb=13
xnext_oa2cal net_oa2cal vref 0 vdd 0 vdd vdd next_input
vt_oa2cal net_oa2cal out_oa2cal dc 0 ac 1
ii_oa2cal 0 out_oa2cal dc 0 ac 0

* high-Q section, OA3 (CA 10, ccp 6 units)
xoa3p2 out_oa3p2 net_oa3p2 vref vdd oa1_phase2 ca=10 ccp=6
vt_oa3p2 net_oa3p2 out_oa3p2 dc 0 ac 1
ii_oa3p2 0 out_oa3p2 dc 0 ac 0

xoa3p1 out_oa3p1 net_oa3p1 vref vdd oa1_phase1 ca=10
vt_oa3p1 net_oa3p1 out_oa3p1 dc 0 ac 1
ii_oa3p1 0 out_oa3p1 dc 0 ac 0

xoa3cal out_oa3cal net_oa3cal vref vdd oa1_cal ca=10
vt_oa3cal net_oa3cal out_oa3cal dc 0 ac 1
ii_oa3cal 0 out_oa3cal dc 0 ac 0

* high-Q section, OA4 (CB 11, ccp 6, cdamp 3 units), with the 1 pF next-stage load
xoa4p1 out_oa4p1 net_oa4p1 vref vdd oa2_phase1 cb=11 ccp=6 cdamp=3
xload_oa4p1 net_oa4p1 0 cap_cmim w=25.8u l=25.8u
vt_oa4p1 net_oa4p1 out_oa4p1 dc 0 ac 1
ii_oa4p1 0 out_oa4p1 dc 0 ac 0

xoa4p2 out_oa4p2 net_oa4p2 vref vdd oa2_phase2 cb=11
xload_oa4p2 net_oa4p2 0 cap_cmim w=25.8u l=25.8u
vt_oa4p2 net_oa4p2 out_oa4p2 dc 0 ac 1
ii_oa4p2 0 out_oa4p2 dc 0 ac 0

xoa4cal out_oa4cal net_oa4cal vref vdd oa2_cal cb=11
xload_oa4cal net_oa4cal 0 cap_cmim w=25.8u l=25.8u
vt_oa4cal net_oa4cal out_oa4cal dc 0 ac 1
ii_oa4cal 0 out_oa4cal dc 0 ac 0

* trim reference converter of bias4, opened between its force and sense nodes
* bias4 adds trim outputs 3 and 4 on the gate node, copied here. Its bias outputs 3 and 4 hang on
* the core's mirror, outside this loop, and are left out.
venb enb 0 0
xcore_trim vdd enb vn_trim vp_trim run_trim ib1_trim ib2_trim vdd 0 bias_core
xtrim vdd vref vn_trim net_trim out_trim it1_trim it2_trim gate_trim vdd 0 bias_trimref
xo3_trim it3_trim gate_trim vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xo4_trim it4_trim gate_trim vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vt_trim net_trim out_trim dc 0 ac 1
ii_trim 0 out_trim dc 0 ac 0
xl1_trim ib1_trim ib1_trim 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2_trim ib2_trim ib2_trim 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3_trim it1_trim it1_trim 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4_trim it2_trim it2_trim 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5_trim it3_trim it3_trim 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6_trim it4_trim it4_trim 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set loops = ( oa1p2 oa1p1 oa1cal oa2p1 oa2p2 oa2cal oa3p2 oa3p1 oa3cal oa4p1 oa4p2 oa4cal trim )

* operating point
op
let force = v(out_trim)
if abs(force - v(vref)) > 0.02
  echo "error: trim reference converter not in regulation, force node at $&force V"
  quit 1
end
foreach loop oa1p2 oa1p1 oa1cal oa2p1 oa2p2 oa2cal oa3p2 oa3p1 oa3cal oa4p1 oa4p2 oa4cal
  let level = v(net_{$loop}) - v(vref)
  if abs(level) > 0.03
    echo "error: output of $loop sits $&level V from vref"
    quit 1
  end
end

* voltage injection
ac dec 40 1k 2g
foreach loop $loops
  let vn_{$loop} = v(net_{$loop})
  let vo_{$loop} = v(out_{$loop})
end
set voltage = $curplot

* current injection
foreach loop $loops
  alter vt_{$loop} ac = 0
  alter ii_{$loop} ac = 1
end
ac dec 40 1k 2g

* loop gain and margin
* ngspice keeps a name's old value when a measure fails, so each is preset and checked.
let worst = 360
foreach loop $loops
  let in = -i(vt_{$loop})
  let tv = -{$voltage}.vo_{$loop} / {$voltage}.vn_{$loop}
  let ti = -(in - 1) / in
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let ugf_{$loop} = -1
  let ph_{$loop} = 0
  meas ac ugf_{$loop} when tdb=0 fall=1
  meas ac ph_{$loop} find tph when tdb=0 fall=1
  let ugf = ugf_{$loop}
  if ugf < 0
    echo "error: loop gain of $loop never falls through 0 dB"
    quit 1
  end
  let pm = 180 + ph_{$loop}
  let ugf_mhz = ugf / 1e6
  echo "pm_{$loop}_deg = $&pm"
  echo "ugf_{$loop}_mhz = $&ugf_mhz"
  if pm < worst
    let worst = pm
  end
end
echo "pm_deg = $&worst"
.endc
.end
