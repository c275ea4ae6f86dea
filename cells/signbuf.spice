* auto-zeroed sign buffer for the calibration
.subckt signbuf in zero cal out vdd vss

* control inverses
XMCALN calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCALP calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZERON zerob zero vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZEROP zerob zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* park while cal and zero are both low
XMNORN1 park cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN2 park zero vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORP1 nor_mid cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNORP2 park zero nor_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPARKN parkb park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPARKP parkb park vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input switch, L of 0.3u against the dead zone at slow; it only charges the coupling capacitor
XMINN in cal plate vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINP in calb plate vdd sg13_lv_pmos w=2.5u l=0.3u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* outer plate to vss while cal is low
XMPLATE plate calb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coupling capacitor, about 50 fF, top plate on the gate
XCC gate plate cap_cmim w=5.8u l=5.8u

* first inverter, long channels for gain and a small current at its threshold
XMI1N first gate vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P first gate vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Auto-zero switch. A PMOS a third wider than the NMOS cancels their charge to within 0.1 mV at every corner when zero falls.
XMAZN gate zero first vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAZP gate zerob first vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* Gate tie, source on parkb rather than vss. While the buffer runs its VGS is then about -0.55 V,
* which keeps its leakage off the stored level at 85 C (a tie to vss drifted the gate 40 mV/us at fast).
XMTIE gate park parkb vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gain stage
XMI2N second first vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P second first vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* logic levels, out rises with in
XMI3N third second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P third second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4N out third vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4P out third vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends signbuf
