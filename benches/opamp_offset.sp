opamp input offset at mid code

vdd vdd 0 {vdd}
vref vref 0 {vref}
* op-amps are biased by the bias cell, as in the filter
venbias enbias 0 {vdd}
xbias_ibias enbias vref ibias spare_ibias_1 itrim spare_ibias_2 ok_ibias vdd 0 bias
xspare_ibias_1 spare_ibias_1 spare_ibias_1 0 0 sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xspare_ibias_2 spare_ibias_2 spare_ibias_2 0 0 sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u

* the follower is the DC servo, so out - vref is the offset times A0/(1 + A0)
xdut vref out out ibias itrim 0 0 0 0 0 vdd vdd 0 opamp
xload out 0 cap_cmim w=25.8u l=25.8u

.control
op
let vos_mv = (v(out) - v(vref)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
