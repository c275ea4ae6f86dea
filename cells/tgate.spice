* transmission-gate switch
.subckt tgate a b on onb vdd vss
* L of 0.3u lowers VT against minimum length, which closes the dead zone at vref at the slow corner
XMN a on b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP a onb b vdd sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends tgate
