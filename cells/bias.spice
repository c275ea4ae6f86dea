* beta-multiplier bias, trim reference and supply-good flag

* beta multiplier with start-up
.subckt bias_core en enb vn vp run ibias1 ibias2 vdd vss

* NMOS pair, 4:1
* 2u/1u unit at 4.9 uA (tt) runs at gm/ID near 14 /V
* four separate units on the degenerated side, so mismatch is drawn for each
XM1 vn vn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2A vp vn ns vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2B vp vn ns vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2C vp vn ns vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2D vp vn ns vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* RB of two 8.7 kOhm units sets 4.9 uA a branch at tt
* RT and the Miller zero resistor are drawn from the same unit, so RB/RT tracks
XRB1 ns rb vss rppd w=0.5u l=16.5u
XRB2 rb vss vss rppd w=0.5u l=16.5u

* PMOS mirror
* 8u/2u unit: long enough that the outputs' drain voltage moves the current by under 2 percent,
* wide enough to stay below 0.65 V of gate drive at 1.14 V and -40 C
XM3 vp vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 vn vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* outputs, two units each for 10 uA
XM5A ibias1 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5B ibias1 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6A ibias2 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6B ibias2 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up
* MK is a half-size copy of the reference and outvotes the long, weak MW once the loop runs,
* which lifts kick to within 30 mV of vdd and turns MS off
XMK kick vp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMW kick en vss vss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MS injects into vn while kick is low
XMS vn kick vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIK1 kick kickb vdd vss bias_inv
XIK2 kickb run vdd vss bias_inv

* off state, small switches
XMOP vp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOK kick en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_core

* vref/RT converter
* sense and force are joined one level up, so a loop-gain bench can open the loop between them
* gate is brought out for the cascade's bias, which adds two trim outputs
.subckt bias_trimref en vref nbias sense force itrim1 itrim2 gate vdd vss

* amplifier
* tail of 1 uA (a fifth of the reference) and a weakly inverted pair leave 0.24 V on the tail
* with vref at 0.55 V and the slow corner
XMT tail nbias vss vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMA amid sense tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB gate vref tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC amid amid vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD gate amid vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* force device and RT
* same unit as the output mirror, so itrim1 and itrim2 copy the RT current 1:1
XMF force gate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 15 units, 131 kOhm, for 5 uA at vref of 0.65 V
XRT1 force rt1 vss rppd w=0.5u l=16.5u
XRT2 rt1 rt2 vss rppd w=0.5u l=16.5u
XRT3 rt2 rt3 vss rppd w=0.5u l=16.5u
XRT4 rt3 rt4 vss rppd w=0.5u l=16.5u
XRT5 rt4 rt5 vss rppd w=0.5u l=16.5u
XRT6 rt5 rt6 vss rppd w=0.5u l=16.5u
XRT7 rt6 rt7 vss rppd w=0.5u l=16.5u
XRT8 rt7 rt8 vss rppd w=0.5u l=16.5u
XRT9 rt8 rt9 vss rppd w=0.5u l=16.5u
XRT10 rt9 rt10 vss rppd w=0.5u l=16.5u
XRT11 rt10 rt11 vss rppd w=0.5u l=16.5u
XRT12 rt11 rt12 vss rppd w=0.5u l=16.5u
XRT13 rt12 rt13 vss rppd w=0.5u l=16.5u
XRT14 rt13 rt14 vss rppd w=0.5u l=16.5u
XRT15 rt14 vss vss rppd w=0.5u l=16.5u

* Miller compensation
* 300 fF puts the loop crossover near 5 MHz at tt, and 35 kOhm moves the zero into the
* left half-plane, which lifts the margin at the fast corner from 52 to 69 degrees
XCCA gate cz cap_cmim w=10u l=10u
XCCB gate cz cap_cmim w=10u l=10u
XRZ1 cz rz1 vss rppd w=0.5u l=16.5u
XRZ2 rz1 rz2 vss rppd w=0.5u l=16.5u
XRZ3 rz2 rz3 vss rppd w=0.5u l=16.5u
XRZ4 rz3 force vss rppd w=0.5u l=16.5u

* trim outputs
XMO1 itrim1 gate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO2 itrim2 gate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* off state
XMPG gate en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA amid en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_trimref

* supply-good comparator and ok
.subckt bias_monitor en enb vref nbias run ok vdd vss

* divider
* 12/19 of vdd against vref trips at 1.03 V for vref of 0.65 V and at 1.11 V for 0.7 V.
* A higher ratio would lose ok at 1.14 V once vref is 0.7 V.
* long 21 kOhm units keep the divider near 3 uA, and the wide switch adds under 0.5 percent
* Hysteresis: two more units below, shorted by MH while the supply is not good, so ok rises at
* 12/19 and falls at 14/21 of vdd, 5.3 percent (about 55 mV at vref 0.65 V) lower. That is
* twice the 20 mV of ripple it must ride; one unit (31 mV) let ok chatter with 30 mV at fast.
XMSW dtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD1 dtop d1 vss rppd w=0.5u l=40u
XRD2 d1 d2 vss rppd w=0.5u l=40u
XRD3 d2 d3 vss rppd w=0.5u l=40u
XRD4 d3 d4 vss rppd w=0.5u l=40u
XRD5 d4 d5 vss rppd w=0.5u l=40u
XRD6 d5 d6 vss rppd w=0.5u l=40u
XRD7 d6 tap vss rppd w=0.5u l=40u
XRD8 tap d8 vss rppd w=0.5u l=40u
XRD9 d8 d9 vss rppd w=0.5u l=40u
XRD10 d9 d10 vss rppd w=0.5u l=40u
XRD11 d10 d11 vss rppd w=0.5u l=40u
XRD12 d11 d12 vss rppd w=0.5u l=40u
XRD13 d12 d13 vss rppd w=0.5u l=40u
XRD14 d13 d14 vss rppd w=0.5u l=40u
XRD15 d14 d15 vss rppd w=0.5u l=40u
XRD16 d15 d16 vss rppd w=0.5u l=40u
XRD17 d16 d17 vss rppd w=0.5u l=40u
XRD18 d17 d18 vss rppd w=0.5u l=40u
XRD19 d18 d19 vss rppd w=0.5u l=40u
XRD20 d19 d20 vss rppd w=0.5u l=40u
XRD21 d20 vss vss rppd w=0.5u l=40u
* MH is driven from goodb, after the flag has switched, so the step lands at once: fed from the
* slow comparator output it came too late, and a ripple edge undid the decision.
* 2u wide, about 0.5 kOhm on, which moves the rising ratio by under 0.1 percent
XMH d19 goodb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator, same pair and tail as the converter amplifier
XMT tail nbias vss vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMA cmid tap tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB cmp vref tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC cmid cmid vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD cmp cmid vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage in place of an inverter on cmp: at fast and vref 0.7 V the pair's tail sits near
* 0.48 V, at an inverter's trip point, so the old flag tripped with the tap 11 mV below vref and
* with little gain. M6 is a copy of the mirror unit and trips where cmp leaves balance, at every corner.
XM6 cmpb cmp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load of four tail units in series, about a quarter of the tail against the half that M6 carries
* at balance: cmpb leans high (not good) while the bias starts, where a two-unit load let ok pulse
* high near 0.3 V at fast. The lean raises the rising threshold by 2 to 6 mV; no current once good.
XM7A cmpb nbias s7a vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM7B s7a nbias s7b vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM7C s7b nbias s7c vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM7D s7c nbias vss vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* holds cmpb high, and the divider at its rising ratio, until the reference runs; small switch
XMR cmpb run vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ok is run and supply good, minimum-size logic; goodb drives the hysteresis switch
XIC2 cmpb good vdd vss bias_inv
XIC3 good goodb vdd vss bias_inv
XND run good okb vdd vss bias_nand
XIO okb ok vdd vss bias_inv

* off state
XMPC cmid en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC cmp enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_monitor

.subckt bias_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_inv

.subckt bias_nand a b y vdd vss
XMNA y a nmid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB nmid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_nand

.subckt bias en vref ibias1 ibias2 itrim1 itrim2 ok vdd vss
XIEN en enb vdd vss bias_inv
XCORE en enb vn vp run ibias1 ibias2 vdd vss bias_core
XTRIM en vref vn rtop rtop itrim1 itrim2 gate vdd vss bias_trimref
XMON en enb vref vn run ok vdd vss bias_monitor
.ends bias

* bias of the fourth-order cascade, the same cell with four outputs of each kind
* The two added trim outputs put two more mirror units on the converter's gate node, whose loop
* the cascade's loop-gain bench measures.
.subckt bias4 en vref ibias1 ibias2 ibias3 ibias4 itrim1 itrim2 itrim3 itrim4 ok vdd vss
XIEN en enb vdd vss bias_inv
XCORE en enb vn vp run ibias1 ibias2 vdd vss bias_core
XTRIM en vref vn rtop rtop itrim1 itrim2 gate vdd vss bias_trimref
XMON en enb vref vn run ok vdd vss bias_monitor

* bias outputs 3 and 4, two units each as in the core
XM7A ibias3 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7B ibias3 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8A ibias4 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8B ibias4 vp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* trim outputs 3 and 4
XMO3 itrim3 gate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO4 itrim4 gate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends bias4
