* two-stage Miller op-amp with nulling resistor and trim DAC
.subckt opamp inp inn out ibias itrim t0 t1 t2 t3 t4 t5 vdd vss

* every device is built from 5u fingers, since the kit's current density changes with finger width
* and a mirror of unequal fingers misses its ratio by 60 percent

* bias diode, one finger for 10 uA at VEB 0.2 V
XMb ibias ibias vss vss sg13_lv_nmos w=5u l=2.8u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tail, 10 fingers for ISS = 100 uA, L 2.8u for output resistance
XM7 tail ibias vss vss sg13_lv_nmos w=50u l=2.8u ng=10 as=10.2p ad=8.5p ps=64.08u pd=53.4u

* input pair, VEB1 0.1 V (gm/ID 20) and W/L 70 for gm1 near 1 mS
* L 1u keeps the gate capacitance from eating the feedback factor
* each side is two halves, ready for the cross-coupled quad
XM1a nd inn tail vss sg13_lv_nmos w=35u l=1u ng=7 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM1b nd inn tail vss sg13_lv_nmos w=35u l=1u ng=7 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM2a n1 inp tail vss sg13_lv_nmos w=35u l=1u ng=7 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM2b n1 inp tail vss sg13_lv_nmos w=35u l=1u ng=7 as=6.8p ad=6.8p ps=42.72u pd=42.72u

* mirror load, 12 fingers (VEB3 near 0.13 V) so that its VSG matches M5's
* at 7 fingers the mismatch in VSG left 2.7 mV of systematic offset and ate the trim range
XM3 nd nd vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=11.9p ad=10.2p ps=74.76u pd=64.08u
XM4 n1 nd vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=11.9p ad=10.2p ps=74.76u pd=64.08u

* second stage, theta 2 from the GB check, VEB5 0.15 V at short L for a small Cgs
XM5 out n1 vdd vdd sg13_lv_pmos w=115u l=0.35u ng=23 as=20.4p ad=20.4p ps=128.16u pd=128.16u

* sink, 19 fingers for I5 = 190 uA, which lands near 200 uA at the output's higher VDS
XM6 out ibias vss vss sg13_lv_nmos w=95u l=2.8u ng=19 as=17p ad=17p ps=106.8u pd=106.8u

* compensation, Cc 2.2 pF set by OA2 in the unity-gain step
* Rz about 2.5/gm5 puts the zero in the left half-plane near 130 MHz, above every loop's crossover,
* where it cancels part of the output pole; at 1.7/gm5 OA2's calibration step kept only 55.4 deg
* at ss transistors with bcs passives and -40 C
XRz n1 nz vss rppd w=1u l=3.6u
* four 19.2u units, since the kit's generator cuts a cap_cmim above 30u a side
XCc1 nz out cap_cmim w=19.2u l=19.2u
XCc2 nz out cap_cmim w=19.2u l=19.2u
XCc3 nz out cap_cmim w=19.2u l=19.2u
XCc4 nz out cap_cmim w=19.2u l=19.2u

* trim DAC, set bits sink from the diode side and pull the output down
Xtrim itrim t0 t1 t2 t3 t4 t5 nd n1 vdd vss trimdac
.ends opamp
