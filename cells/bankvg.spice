* bank switch on the virtual-ground side: one plate of a bank unit to n1 or n2, or to vref when out
.subckt bankvg node plate vref sel selb vdd vss
* NMOS only, because both nodes sit at vref and a PMOS n-well here couples supply ripple into the
* virtual ground (the first banks with transmission gates took 5 dB of supply rejection). Static,
* so its width only sets the series resistance, about 1 kOhm at slow.
XMNin node sel plate vss sg13_lv_nmos w=40u l=0.3u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* out: plate held at vref
XMNout plate selb vref vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bankvg
