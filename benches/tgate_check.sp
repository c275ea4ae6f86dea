tgate on-resistance over the signal range


vdd vdd 0 {vdd}
vss vss 0 0
von on 0 {vdd}
vonb onb 0 0
vref vref 0 {vref}

* a swept over vref +- 0.25 V, b held 10 mV above it
vsweep a vref 0
vdelta b a 10m
xsw a b on onb vdd vss tgate

.control
dc vsweep -0.25 0.25 5m
let ron = 10m / abs(i(vdelta))
let ron_max = vecmax(ron)
let ron_mid = ron[50]
echo "ron_max_ohm = $&ron_max"
echo "ron_vref_ohm = $&ron_mid"
.endc

.end
