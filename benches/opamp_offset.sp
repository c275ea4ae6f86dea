opamp input offset at mid code

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias dc 10u
itrim vdd itrim dc 5u

* the follower is the DC servo, so out - vref is the offset times A0/(1 + A0)
xdut vref out out ibias itrim 0 0 0 0 0 vdd vdd 0 opamp
xload out 0 cap_cmim w=25.8u l=25.8u

.control
op
let vos_mv = (v(out) - v(vref)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
