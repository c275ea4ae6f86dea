# Op-amp of the filter at the typical corner, kit devices

[design]
power_mw = 0.35
vdd = 1.2
theta = 2.0
# the 250 kHz mode's hold phase sets Cc, and GB is met at theta 5.15
theta_max = 6.0
gb_min_mhz = 65
q = 0.7071067811865476
# the drawn Rz, rppd 1u by 3.6u
rz_ratio = 2.5
veb1 = 0.1
veb3 = 0.165
veb5 = 0.15
# M6 and M7 share one gate, so the mirror has one VEB (review finding 11); VEB7 is taken from it
veb6 = 0.2

[length]
l1_um = 1.0
l3_um = 1.0
l5_um = 0.35
l6_um = 2.8
l7_um = 2.8

[process]
corner = "tt"

# every corner mode's unit set from filter/coefficients.py
[filter]
load_pf = 1.0
parasitic_in_pf = 0.35
parasitic_out_pf = 0.1
sense_pf = 0.05

# trim-DAC devices whose drains sit on the first-stage output, for its capacitance C1
[node]
trimdac = "cells/trimdac.spice"
trimdac_port = "b"

# the drawn op-amp at this corner, as the opamp_gbw bench runs it (make gbw)
[evaluate]
netlist = "cells/opamp.spice"
trimdac = "cells/trimdac.spice"
vdd = 1.2
# the bias cell's output into the op-amp's diode XMb at tt (opamp_gbw deck's operating point)
ibias_ua = 9.76
# inputs and output sit at vref
vcm = 0.65
# the bench's load, one cap_cmim square
load_cmim_um = 25.8
