filter4_noise: output noise of filter4 with the switches frozen in each phase, estimate from .noise
.include ../cells/filter4.spice
.include ../cells/section_lowq.spice
.include ../cells/section_highq.spice

* As for the second order: ngspice has no periodic noise analysis, so each phase is frozen in turn
* and the noise of its on-switches and op-amps is integrated to 500 kHz; sampled kT/C folding is not
* included.

vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vref 0 {vref}
von on 0 {vdd}

* inputs through 1 kOhm
vsrc1 s1 vref dc 0 ac 1
rin1 s1 vin1 1k
vsrc2 s2 vref dc 0 ac 1
rin2 s2 vin2 1k

* phase 1 frozen, trim code 32
xbias1 on vref ib1a ib2a ib3a ib4a it1a it2a it3a it4a ok1 vdd vss bias4
xcore1 vin1 out1 vref vdd vss vss vdd vdd vss vss vdd vss vss ib1a ib2a ib3a ib4a it1a it2a it3a it4a
+ vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss vdd
+ sg1a sg2a sg3a sg4a mida n1a v1a n2a n3a v3a n4a vdd vss filter4_core
* noiseless 10 MOhm shunts give the held integrators a DC path, as in the second order's bench
rsh1a n1a v1a 10meg noisy=0
rsh1b n2a mida 10meg noisy=0
rsh1c n3a v3a 10meg noisy=0
rsh1d n4a out1 10meg noisy=0
XCload1 out1 vss cap_cmim w=25.82u l=25.82u

* phase 2 frozen, trim code 32
xbias2 on vref ib1b ib2b ib3b ib4b it1b it2b it3b it4b ok2 vdd vss bias4
xcore2 vin2 out2 vref vss vdd vdd vss vss vdd vdd vss vss vss ib1b ib2b ib3b ib4b it1b it2b it3b it4b
+ vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss vdd vss vss vss vss vss vdd
+ sg1b sg2b sg3b sg4b midb n1b v1b n2b n3b v3b n4b vdd vss filter4_core
rsh2a n1b v1b 10meg noisy=0
rsh2b n2b midb 10meg noisy=0
rsh2c n3b v3b 10meg noisy=0
rsh2d n4b out2 10meg noisy=0
XCload2 out2 vss cap_cmim w=25.82u l=25.82u

.control
op
foreach node out1 out2 mida midb
  let level = v($node) - v(vref)
  if abs(level) > 0.03
    echo "error: $node sits $&level V from vref"
    quit 1
  end
end

noise v(out1) vsrc1 dec 20 1k 500k
let phase1 = onoise_total*1e6
echo "out_uvrms = $&phase1"
noise v(out2) vsrc2 dec 20 1k 500k
let phase2 = onoise_total*1e6
echo "out_uvrms = $&phase2"
.endc
.end
