opamp input noise in the phase-2 configuration

* OA1 integrating in phase 2 with its switches frozen; ngspice has no periodic noise analysis,
* so this .noise run of the frozen phase is an estimate
* the default sparse solver is kept because KLU breaks .noise

vdd vdd 0 {vdd}
vref vref 0 {vref}
* op-amps are biased by the bias cell, as in the filter
venbias enbias 0 {vdd}
xbias_ibias enbias vref ibias spare_ibias_1 itrim spare_ibias_2 ok_ibias vdd 0 bias
xspare_ibias_1 spare_ibias_1 spare_ibias_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ibias_2 spare_ibias_2 spare_ibias_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u

* input-referred to the positive input, whose source is the noise input
vin inp vref dc 0 ac 1
xdut inp n1 v1 ibias itrim 0 0 0 0 0 vdd vdd 0 opamp
* rdc sets the DC level and makes no noise; at 1 GOhm the switches' leakage at 85 C pulled v1 far from vref
rdc v1 n1 10meg noisy=0
xca n1 v1 cap_cmim w=10u l=110u
xvg1 b1 n1 vdd 0 vdd 0 tgate
xvgr1 b1 vref 0 vdd vdd 0 tgate
xcin b1 a1 cap_cmim w=10u l=20u
xcfb b1 a2 cap_cmim w=10u l=20u
rsrc vref vsrc 1k
xin vsrc a1 vdd 0 vdd 0 tgate
xinr a1 vref 0 vdd vdd 0 tgate
xfb vref a2 vdd 0 vdd 0 tgate
xfbr a2 vref 0 vdd vdd 0 tgate
xcp v1 a3 vdd 0 vdd 0 tgate
xccp b3 a3 cap_cmim w=10u l=60u
xvg2r b3 vref vdd 0 vdd 0 tgate

* a lone rppd resistor shows that the poly resistors make thermal noise
* no DC current, so that its flicker noise stays out of the comparison with 4kTR
irp 0 rp dc 0 ac 1
xrp rp 0 0 rppd w=1u l=20u

.control
op
let level = v(v1) - v(vref)
if abs(level) > 0.03
  echo "error: the output sits $&level V from vref"
  quit 1
end

* each swept noise run adds a spectrum plot and an integral plot, so the op-amp's spectrum is noise1
noise v(v1) vin dec 20 10k 1meg
setplot noise1

* 100 kHz is point 20 of the sweep, checked so that a changed sweep fails loudly
if abs(frequency[20] - 1e5) > 1
  echo "error: the noise sweep no longer has a point at 100 kHz"
  quit 1
end
let vn_100k = inoise_spectrum[20] * 1e9
echo "vn_100k = $&vn_100k"

* poly resistor against 4kTR, spectrum in noise3
ac lin 1 100k 100k
let rpoly = mag(v(rp))
set rpoly = "$&rpoly"
noise v(rp) irp dec 1 100k 1meg
setplot noise3
let ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * (273.15 + $temp) * $rpoly)
echo "rppd_noise_ratio = $&ratio"
.endc
.end
