#!/usr/bin/env python3
"""Types out cells/trimdac.spice, the 6-bit binary trim DAC, one instance per unit."""

from pathlib import Path

MOS = "as={area}p ad={area}p ps={perimeter}u pd={perimeter}u"

HEADER = """\
* 6-bit binary current-steering trim DAC into the op-amp's first-stage load
* typed out by cells/trimdac.py; edit the script, not this file
.subckt trimdac itrim t0 t1 t2 t3 t4 t5 a b vdd vss

* reference diode of 72 unit fingers, so one unit is itrim/72 and a step is about 0.13 mV at slow
* which covers 10% above five sigma of the untrimmed offset plus the systematic offset
* units are long (1u/20u) so that the 32-unit MSB stays within a quarter step of 32 units
XMref itrim itrim vss vss sg13_lv_nmos w=72u l=20u ng=72 as=12.58p ad=12.24p ps=99.16u pd=96.48u
"""

FOOTER = """\
* spare fingers of the bit 1 and bit 0 rows, shorted; their gates sit on itrim in the array,
* so they are kept here for LVS
XMdum1 vss itrim vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdum2 vss itrim vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdum3 vss itrim vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdum4 vss itrim vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdum5 vss itrim vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half unit, always on b
* double length gives half the unit current at the same width, so the narrow-width shift matches
XMhalf b itrim vss vss sg13_lv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trimdac
"""


def device(name, drain, gate, source, bulk, kind, width):
    area = round(width * 0.34, 4)
    perimeter = round(2 * (width + 0.34), 4)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={{length}} "
            + MOS.format(area=f"{area:g}", perimeter=f"{perimeter:g}"))


def bit(index):
    units = 2**index
    lines = ["", f"* bit {index}, {units} unit{'s' if units > 1 else ''}"]
    for k in range(1, units + 1):
        lines.append(device(f"XMu{index}_{k}", f"s{index}", "itrim", "vss", "vss", "nmos", 1).format(length="20u"))
    lines.append(device(f"XMa{index}", "a", f"t{index}", f"s{index}", "vss", "nmos", 1).format(length="0.13u"))
    lines.append(device(f"XMb{index}", "b", f"t{index}b", f"s{index}", "vss", "nmos", 1).format(length="0.13u"))
    lines.append(device(f"XMinvn{index}", f"t{index}b", f"t{index}", "vss", "vss", "nmos", 0.5).format(length="0.13u"))
    lines.append(device(f"XMinvp{index}", f"t{index}b", f"t{index}", "vdd", "vdd", "pmos", 1).format(length="0.13u"))
    return lines


def netlist():
    body = []
    for index in range(6):
        body += bit(index)
    return HEADER + "\n".join(body) + "\n\n" + FOOTER


if __name__ == "__main__":
    Path(__file__).with_name("trimdac.spice").write_text(netlist())
