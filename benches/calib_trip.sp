calib_trip: one calibration decision of each op-amp against a forced residual offset
* Each op-amp sits in its calibration configuration (integrating capacitor, zero switch,
* eight cal switches, sign buffer, OA2 with the 1 pF next stage). A residual is forced in
* series with the positive input and stepped in 20 uV steps over +-1.2 mV, which spans the
* systematic offset at mid code at every corner. For each step the effective
* offset is read at the end of the unity-gain step, and the sign buffer at the last edge.
* measure/trip.py finds where the sign flips.

vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vref 0 {vref}
ven en 0 {vdd}

xbias en vref ibias1 ibias2 itrim1 itrim2 ok vdd vss bias

* decision timing: zero for 2 cycles, then 14 cycles open loop, cal high throughout
vzero zero 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
vzerob zerob 0 pwl(0 0 200n 0 200.5n {vdd})
vcalsw calsw 0 pwl(0 0 200.5n 0 201n {vdd})
vcalswb calswb 0 pwl(0 {vdd} 200.5n {vdd} 201n 0)
vcal cal 0 {vdd}

* OA1 with CA of 11 units, code 32
vres1 inp1 vref dc 0
xoa1 inp1 n1 v1 ibias1 itrim1 vss vss vss vss vss vdd vdd vss opamp
XCca1 n1 v1 cap_cmim w=10u l=110u
xz1 v1 n1 zero zerob vdd vss tgate
xr1a n1 vref calsw calswb vdd vss tgate
xr1b n1 vref calsw calswb vdd vss tgate
xr1c n1 vref calsw calswb vdd vss tgate
xr1d n1 vref calsw calswb vdd vss tgate
xr1e n1 vref calsw calswb vdd vss tgate
xr1f n1 vref calsw calswb vdd vss tgate
xr1g n1 vref calsw calswb vdd vss tgate
xr1h n1 vref calsw calswb vdd vss tgate
xsign1 v1 zero cal sign1 vdd vss signbuf
XCw1 v1 vss cparasitic c=25f

* OA2 with CB of 9 units and the next stage, code 32
vres2 inp2 vref dc 0
xoa2 inp2 n2 vout ibias2 itrim2 vss vss vss vss vss vdd vdd vss opamp
XCcb2 n2 vout cap_cmim w=10u l=90u
xz2 vout n2 zero zerob vdd vss tgate
xr2a n2 vref calsw calswb vdd vss tgate
xr2b n2 vref calsw calswb vdd vss tgate
xr2c n2 vref calsw calswb vdd vss tgate
xr2d n2 vref calsw calswb vdd vss tgate
xr2e n2 vref calsw calswb vdd vss tgate
xr2f n2 vref calsw calswb vdd vss tgate
xr2g n2 vref calsw calswb vdd vss tgate
xr2h n2 vref calsw calswb vdd vss tgate
xsign2 vout zero cal sign2 vdd vss signbuf
XCload vout vss cap_cmim w=25.82u l=25.82u

.control
foreach residual -1200e-6 -1180e-6 -1160e-6 -1140e-6 -1120e-6 -1100e-6 -1080e-6 -1060e-6 -1040e-6 -1020e-6 -1000e-6 -980e-6 -960e-6 -940e-6 -920e-6 -900e-6 -880e-6 -860e-6 -840e-6 -820e-6 -800e-6 -780e-6 -760e-6 -740e-6 -720e-6 -700e-6 -680e-6 -660e-6 -640e-6 -620e-6 -600e-6 -580e-6 -560e-6 -540e-6 -520e-6 -500e-6 -480e-6 -460e-6 -440e-6 -420e-6 -400e-6 -380e-6 -360e-6 -340e-6 -320e-6 -300e-6 -280e-6 -260e-6 -240e-6 -220e-6 -200e-6 -180e-6 -160e-6 -140e-6 -120e-6 -100e-6 -80e-6 -60e-6 -40e-6 -20e-6 0e-6 20e-6 40e-6 60e-6 80e-6 100e-6 120e-6 140e-6 160e-6 180e-6 200e-6 220e-6 240e-6 260e-6 280e-6 300e-6 320e-6 340e-6 360e-6 380e-6 400e-6 420e-6 440e-6 460e-6 480e-6 500e-6 520e-6 540e-6 560e-6 580e-6 600e-6 620e-6 640e-6 660e-6 680e-6 700e-6 720e-6 740e-6 760e-6 780e-6 800e-6 820e-6 840e-6 860e-6 880e-6 900e-6 920e-6 940e-6 960e-6 980e-6 1000e-6 1020e-6 1040e-6 1060e-6 1080e-6 1100e-6 1120e-6 1140e-6 1160e-6 1180e-6 1200e-6
  alter vres1 dc = $residual
  alter vres2 dc = $residual
  tran 1n 1.8u
  meas tran e1 find v(v1) at=195n
  meas tran e2 find v(vout) at=195n
  meas tran r0 find v(vref) at=195n
  meas tran s1 find v(sign1) at=1.795u
  meas tran s2 find v(sign2) at=1.795u
  let offset1 = (e1 - r0) * 1e6
  let offset2 = (e2 - r0) * 1e6
  let decision1 = s1 gt 0.6
  let decision2 = s2 gt 0.6
  echo "step $residual $&offset1 $&decision1 $&offset2 $&decision2"
  destroy all
end
.endc
.end
