# Numerical example of "An Improved Design Formulation for Design and Optimization
# of Operational Amplifiers", section V. uCox is implied by the example's own
# results of (16) and (18), since it never states its process constants.
#
# M6 and M7 share one gate and so one VEB (review finding 11). Step 2 sets VEB6 = 0.25 V
# for Vomin and step 8 sizes M6 and M7 from it (W/L 8.7), so the case gives veb6 alone and
# the script takes VEB7 from it; step 4's VEB7 of 0.3 V (from Vimin = 1.1 V) is a bias that
# no device of the drawn mirror has, and Vimin comes out 1.05 V, inside the 1.1 V asked for.

[design]
power_mw = 0.17
vdd = 3.3
theta = 1.0
q = 0.7071067811865476
veb1 = 0.2
veb3 = 0.2
veb5 = 0.2
veb6 = 0.25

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
