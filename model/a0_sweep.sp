opamp open-loop DC gain against output voltage

vdd vdd 0 {vdd}
vref vref 0 {vref}
* the op-amp has its own supply source, so that its current is read apart from the bias cell's
vdda vdda 0 {vdd}
* op-amps are biased by the bias cell, as in the filter
venbias enbias 0 {vdd}
xbias_ibias enbias vref ibias spare_ibias_1 itrim spare_ibias_2 ok_ibias vdd 0 bias
xspare_ibias_1 spare_ibias_1 spare_ibias_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ibias_2 spare_ibias_2 spare_ibias_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* inverting stage of gain -1 about vref, so both inputs stay on vref while the output moves
vdrive drive 0 dc {vref} ac 1
rin drive inn 10meg
rfb inn out 10meg
xdut vref inn out ibias itrim t0 t1 t2 t3 t4 t5 vdda 0 opamp
xload out 0 cap_cmim w=25.8u l=25.8u

.control
op
let supply = v(vdd)
let reference = v(vref)
set supply = "$&supply"
set reference = "$&reference"
echo "vdd_v = $supply"
echo "vref_v = $reference"
let opamp = -i(vdda) * 1e6
let bias = -i(vdd) * 1e6
echo "opamp_supply_ua = $&opamp"
echo "bias_supply_ua = $&bias"

* 31 outputs from 0.15 V above ground to 0.15 V below the supply
* plots change with every analysis, so the index travels as a variable
set index = 0
repeat 31
  let target = 0.15 + ($supply - 0.3) * $index / 30
  let drive = 2 * $reference - target
  alter vdrive dc = $&drive
  op
  let output = v(out)
  set output = "$&output"
  ac lin 1 10 10
  let a0 = mag(v(out)) / mag(v(inn) - v(vref))
  echo "a0_point = $output $&a0"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
