# Op-amp of the filter at the typical corner, kit devices

[design]
power_mw = 0.35
vdd = 1.2
theta = 2.0
theta_max = 4.0
gb_min_mhz = 65
q = 0.7071067811865476
rz_ratio = 1.7
veb1 = 0.1
veb3 = 0.165
veb5 = 0.15
veb6 = 0.2
veb7 = 0.2

[length]
l1_um = 1.0
l3_um = 1.0
l5_um = 0.35
l6_um = 2.8
l7_um = 2.8

[process]
corner = "tt"

[filter]
netlist = "cells/filter.spice"
load_pf = 1.0
parasitic_in_pf = 0.35
parasitic_out_pf = 0.1
sense_pf = 0.05
