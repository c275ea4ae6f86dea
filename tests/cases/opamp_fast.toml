# The drawn op-amp at the fast corner (ff, 1.26 V, 85 C, cap bcs), as the opamp_gbw bench runs it (make gbw).
# Nothing is sized here: the script evaluates cells/opamp.spice with the kit's devices at this
# corner, from its drawn sizes, its drawn Cc and the bias current the bias cell gives it.

[process]
corner = "fast"

[evaluate]
netlist = "cells/opamp.spice"
trimdac = "cells/trimdac.spice"
vdd = 1.26
# the bias cell's output into the op-amp's diode XMb at fast (opamp_gbw deck's operating point;
# doc/failures.rst quotes 6.2 uA at slow and 14.3 uA at fast)
ibias_ua = 14.30
# inputs and output sit at vref
vcm = 0.65
# the bench's load, one cap_cmim square
load_cmim_um = 25.8
