# Numerical example of "An Improved Design Formulation for Design and Optimization
# of Operational Amplifiers", section V. uCox is implied by the example's own
# results of (16) and (18), since it never states its process constants.

[design]
power_mw = 0.17
vdd = 3.3
theta = 1.0
q = 0.7071067811865476
veb1 = 0.2
veb3 = 0.2
veb5 = 0.2
veb6 = 0.25
veb7 = 0.3

[length]
l1_um = 2.0
l3_um = 2.0
l5_um = 2.0
l6_um = 2.0
l7_um = 2.0

[process]
ucox_n_ua = 94.8
ucox_p_ua = 47.7
vt1 = 0.6
vt3 = -0.7

[drawn]
m1 = 6.5

[[config]]
name = "unity"
beta = 1.0
cl_pf = 1.0
