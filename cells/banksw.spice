* bank switch: one plate of a bank unit to its branch node, or to vref when the unit is out
.subckt banksw node plate vref sel selb vdd vss
* Static while the filter runs, so charge injection does not matter and the gates are four times
* the branch switch's width: about 450 Ohm at slow, which keeps the 15-unit CB bank's series RC
* near 2 ns inside the integrating loop. L of 0.3u, as in the branch switch, for the dead zone at vref.
XMNin node sel plate vss sg13_lv_nmos w=20u l=0.3u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPin node selb plate vdd sg13_lv_pmos w=48u l=0.3u as=16.32p ad=16.32p ps=96.68u pd=96.68u
* out: plate held at vref
XMNout plate selb vref vss sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPout plate sel vref vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends banksw
