* transmission-gate switch
.subckt tgate a b on onb vdd vss
* L of 0.3u has a lower VT than minimum length, which closes the dead zone at vref at the slow corner
* widths hold 1.8 kOhm at vref +- 0.25 V at slow, no wider to keep charge injection down
XMN a on b vss sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP a onb b vdd sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends tgate
