Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in.
Figures are from schematic simulations of the block's own bench at the time of the failure, before
later changes (the op-amp figures before the benches took their bias from the bias cell).

Filter coefficients
-------------------

The first whole-unit capacitor set (cin 2, CA 9, ccp 5, CB 6, cdamp 5) met the corner and the
passband gain with ideal op-amps but gave only 23.5 dB at 2.5 MHz. The search kept any set whose
corner and flatness fit, and this one sat far from the ideal poles, so its Q was low. The search now
only takes sets within 4% of the maximally flat K4K5 and K6, and the chosen set (cin 2, CA 11, ccp 6,
CB 9, cdamp 5) gives 26.3 dB.

The first search for the corner modes ranked a 250 kHz set with ccp and cdamp of 3 units, below
the 500 kHz set's 6 and 5. It needed bank switches in the 500 kHz path and shrank the branches whose
kT/C the slower mode should keep. The search now lets no count fall below the 500 kHz set's.

The 1 MHz units first joined their branches through static bank switches behind the shared phase
switches. The 1 MHz core bench at tt (``signoff sim signoff/filter.toml filter_bw10``) gave a corner of
1037.1 kHz and 1.31 dB less attenuation at 2.5 MHz than the capacitor set's ideal, against a limit of
1 dB. Copies of that run showed the cause: with ideal phase switches the corner was 1011.8 kHz, with
ideal bank switches 1028.9 kHz, with a single-pole op-amp of 1 GHz 1022.4 kHz, and with ideal
switches and that op-amp 1000.9 kHz, the set's own 1000.3 kHz. The 13 units of ccp and 13 of
cdamp did not settle through the one switch on b3 within a phase. Widening every phase switch
threefold gave 1022.4 kHz and 0.90 dB, but it would have changed the 500 kHz path. The 1 MHz groups
are now branches of their own on phase switches gated by sel1m, which gives 1020.8 kHz and 0.78 dB at
tt, 0.57 dB at fast and still 1.29 dB at slow. Doubling the groups' own switches gave 0.76 and
1.28 dB, so what remains at slow is the base branches' switches, which the 500 kHz mode shares, and
the op-amps' settling.

The first banks joined every unit through transmission gates four times the branch switch's
width, also on the virtual-ground side (n1, n2 and b3). In the CI run of fd2f859 the supply rejection
of the core fell from 32.5, 33.8 and 30.1 dB to 27.5, 28.8 and 26.0 dB at tt, slow and fast, because
the gates' PMOS n-wells on vdd coupled the ripple into both virtual grounds, as the base switches'
already did. The static switches on the virtual-ground side are now NMOS only (``cells/bankvg.spice``),
since both of their nodes sit at vref, which gives 31.1 and 29.1 dB at tt and fast in single
``signoff sim`` runs of filter_psrr. What remains of the loss comes from the 1 MHz groups' switches on
n1 and n2, which are clocked and keep both devices.

Fourth-order cascade
--------------------

The first filter4 tone run listed the two section files as cells of signoff/filter4.toml. signoff
netlists a listed cell from its schematic with every cell inside it, so both sections came with the
op-amp's schematic in place of its extraction, and the run stopped on an unknown bias4, which no
listed cell named. The section files are now included by the decks as cells/filter.spice is, and
bias4 is listed as a cell over cells/bias.spice, so the op-amps enter from their merged extraction.

Op-amp
------

Mirror ratios were off by up to a factor of two. The kit's current per micron grows with finger
width, so a 3.5 um and a 35 um device at the same VGS differ by about 60%. Every op-amp device is now
built from 5 um fingers, and the sizing script characterises a 5 um finger.

A 7-finger mirror load left 2.7 mV of systematic offset, because the VSG of M3 did not match that of
M5, and the offset used up most of the trim range. M3 and M4 were widened to 12 fingers, which brought
the systematic offset to 0.14, -0.26 and 0.56 mV at tt, slow and fast.

After that change the phase margin of OA2 in the unity-gain step fell to 56 degrees at the fast
corner. Rz was raised from about 1.3/gm5 to 1.7/gm5, which gives 60.7 degrees there.

The first check that rppd makes noise read nine times 4kTR. The bench read the op-amp's noise plot
instead of the resistor's. It now reads the resistor's own plot, which gives 4kTR exactly.

Three op-amp bench bugs were found: one ibias source shared by two op-amps gave each half the
current, ``pulse({vref}-0.15 ...)`` silently stayed at vref (the expression must be
``{vref-0.15}``), and a ``.meas`` with ``{vref}`` inside ``.control`` failed.

The sizing script's GB and slew rate first came out 12% and 14% above the opamp_gbw bench at tt.
Most of the GB gap is the output conductance terms that the method drops (about 6.5%), M5's Cgd
beside Cc (2%) and the perimeter of Cc (0.7%). The rest of the 0.36 pF on the first-stage output goes
to ground and only moves the second pole. The script now evaluates the drawn op-amp at each corner
with those terms, which brought GB within 4.2% and the slew rate within 9% (first attempt). On the
falling edge the tail node follows the output, so its 0.12 pF joins the slew-rate denominator, and the
second attempt brought the slew rate within 3.9% at every corner.

With the drawn op-amp extracted, OA2's calibration step kept 55.4 degrees at ss transistors with bcs
passives and -40 C, and one of 10 mismatch samples there gave 54.9, under the 55 degree limit. The
margin was nearly used up because the extraction costs about 4.5 degrees and fast capacitors another 5.
Rz was lengthened from 2.4 to 3.6 um (about 2.5/gm5), which moves the left half-plane zero from
about 280 to 130 MHz, still above every loop's crossover of 33 to 57 MHz. The worst loop now keeps
64.1 degrees at that crossing on nominal devices and 61.7 over 10 mismatch samples, and at least
68.3 at tt, slow and fast. Cc was left at 2.2 pF, so GB and the slew rate are unchanged.

Bias
----

The start-up pull-down (0.15/10 um, gate on en) drew about as much as the quarter-size sense copy, so
the start-up node sat at 0.57 V and kept injecting. ibias came out at 15 uA and ok stayed low at tt
and slow. The pull-down was lengthened to 40 um and the sense copy doubled.

The trim reference converter had 43 degrees of phase margin at the fast corner with a 150 fF Miller
capacitor. It now has 300 fF with a 35 kOhm rppd resistor in series, which gives 69 degrees.

A supply divider made of the 6.5 kOhm resistor unit drew 10 uA. Long 21 kOhm units bring it to
about 3 uA.

A fixed ok threshold of 1.07 V at vref = 0.65 V rises to 1.15 V at vref = 0.7 V, above the minimum
supply, because the threshold scales with vref. The divider ratio is 12/19 instead, so ok rises near
1.03 V at vref = 0.65 V and 1.11 V at 0.7 V.

The supply monitor first switched one unit of hysteresis from the first inverter after the
comparator. The flag flipped before that slow node had turned the switch over, and ok rose and fell
on one ripple edge at tt. The switch is now driven from goodb, after the flag has switched.

One unit of hysteresis (31 to 34 mV) still let ok chatter with 30 mV peak-to-peak of ripple at fast.
Two units (55 to 62 mV) ride 40 mV at every corner.

At fast with vref at 0.7 V the comparator's tail sits near 0.48 V, the trip point of the inverter on
its output, so the old flag tripped with the tap 11 mV below vref and 5 of 30 samples kept ok high
down to 0.95 V. A PMOS stage copied from the mirror unit replaced the inverter. With a two-unit load
that stage let ok pulse high near 0.3 V of supply at fast; four units in series are clean.

Sign buffer, switches and clock
-------------------------------

Tied to vss by an off NMOS, the stored gate of the sign buffer drifted about 40 mV/us at the fast
corner and 85 C, and every decision came out wrong. The tie transistor's source now sits on a node
that is low only while the buffer is parked, so in use its VGS is about -0.55 V and the drift is below
0.3 mV per decision.

With equal 0.3 um NMOS and PMOS auto-zero switches, charge injection moved the stored gate by
-0.7 mV. The PMOS was widened to 0.4 um, which keeps the injection within 0.1 mV at all corners.

Three delay inverters of L 0.5 um gave only 0.78 ns of non-overlap at tt. L of 1 um gives 1.17 to
2.17 ns over every corner and crossing tried, the least at ff, 1.26 V and -40 C.

The first delay of the advanced phases was a pair of inverters of L 1.5 um. It gave 1.47 to 1.55 ns
at tt, slow and fast, but 2.08 ns at ss, bcs, 85 C and 1.05 ns at ff, wcs, -40 C, because the delay
of long devices moves mostly with temperature and the 1 to 2 ns window leaves no room for that. An
rppd resistor into an NMOS gate capacitor, followed by a skewed inverter and two buffers, gives 1.20
to 1.80 ns over the same eight corners. With a 0.3 um NMOS in the skewed inverter the transient
operating point of clockgen_check failed at slow. Its NMOS is now 0.5 um, which converged at every
corner. The cause was not found.

The first transmission gate (N 2/0.3 um, P 6/0.3 um) measured 4.4 kOhm at the slow corner against
a 2 kOhm budget. It is now N 5/0.3 um and P 12/0.3 um, 1.78 kOhm at slow.

Layout
------

The kit's generator draws Metal2 over the gate contacts (viagate) 0.15 um from the ends of the
source and drain strips, under the 0.21 um Metal2 space, and fused the gate pads of a two-finger
0.13 um device. Every device is now drawn with viagate 0, and the DAC switches are single fingers.

Without the Metal2 gate straps the generator stacks the rows of an array 1.92 um apart, not 1.94 um,
so the first DAC vias and gate straps missed their rows, which DRC flagged. The small devices drawn
without a bottom gate contact sit 0.095 um below their origin and carry a 0.16 um gate pad, which the
first gate stubs missed. Both offsets were read back from the GDS and are in the script.

The four Cc units leave 1.6 um between their TopMetal1 plates, under the 1.64 um space, and a short
strap ending between two MIM edges broke the 0.6 um TopMetal1 to MIM space. The top plates are now
joined along their whole side.

Magic writes rppd without EXTBlock, so LVS saw no resistor. layout/extblock.py adds it over the
resistor's pSD.

The five spare fingers in the bit 1 and bit 0 rows have their gates on itrim, so LVS kept them as
devices (vss, itrim, vss). They are in the trim DAC's schematic now.

With one device a finger the extracted whole-filter run did not finish in the bench's 25 minutes at
tt or slow (two runs at once). The filter is signed off on the same extraction with its parallel
fingers merged (layout/merge_fingers.py). Its first version left a node that only capacitors reach
(the resistor body), and the operating point of opamp_pm failed; such nodes now get 1e15 Ohm to
ground.

Logic and flow
--------------

In Icarus 13, ``$isunknown`` on a concatenation inside an automatic task returned 1 even when every
bit was known. The reset test checks ``(^{...}) === 1'bx`` instead.

A 0.5 ns clock uncertainty applied to hold made the flow insert 87 hold buffers, and detailed
placement then failed (DPL-0036). The uncertainty now applies to setup only.

The power rings did not fit a 10 um core margin (PDN-0351). The die is 120 um with a 25 um core
margin.

Benches
-------

In the first CI run on the merged extraction, filter_tones did not finish within its 25 minute
time-out at any corner and filter_enable missed its 12 minutes in five of six runs, with every core
busy. The time-outs were then set from the 24 to 25 minutes and 10 to 13 minutes of the next run.

In the same run both planted circuit faults ended in an error instead of a failing phase margin,
because the merged netlist made from a faulty layout no longer matches the schematic and signoff
refuses it. The fault patches now also drop the ``extracted`` key, so the faulty layout is simulated
as Magic extracts it, and both fail phase_margin.

A ``.ci/run`` of 39aec09 on a slower machine of the same kind ran filter_tones and filter_sfdr at
every corner, filter_bw01 at tt and the model bench at slow into their 30-minute time-outs, so
locked rows gave no value. filter_tones at tt, which had taken 11.5 minutes with every core busy on
the machine where 39aec09 was made, ran past 30 minutes there, and filter_enable took 821 s at tt
and filter_bw10 1006 s, against 439 s and 545 s in the ``.ci/run`` of 2533934. The time-outs sat a
little above one machine's runs. Each whole-filter bench's time-out is now at least four times its
longest run in the ``.ci/run`` of 2533934 or of e334b7a (the same timepoints, with runs up to 26%
longer on the same machine) or, where longer, on the slower machine, rounded up with some margin:
filter_sfdr 120 minutes (1645 s), filter4_tones 100 (1382 s), filter4_enable 90 (751 s), filter_bw01
80 (1058 s), filter_tones 75 (1012 s), filter_bw10 70 (1006 s), the model bench 70 (948 s),
filter_enable 55 (821 s), filter_psrr 40 (557 s) and filter_enable_bw10 25 (328 s). The number of
timepoints, which is the same on every machine, is the budget of CI, and its gap is the ci-budget
item on the pending list.

With gear integration the monitor_threshold bench stopped with "timestep too small" in 2 of 30
samples at slow, at the moment the flag flips. It runs with trapezoidal integration, which had no
failure in 150 runs and gives the same thresholds within 0.3 mV.

filter_enable first started with the supply already up, and one mismatch sample at tt stopped with
"timestep too small" in the initial operating point, because the latches, loops and floating
integrating nodes of the whole filter have no single DC solution. The supply now ramps up in 0.5 us
before en rises, so the first operating point has every node at zero.

In the first calib_trip deck, ``let decision = s1 > 0.6`` inside ``.control`` was read by ngspice as an
output redirection to a file named 0.6, so the decision was never formed. The comparison is written
``s1 gt 0.6``.

The op-amp benches first biased each op-amp from an ideal 10 uA source, while the bias cell gives
6.2 uA at slow and 14.3 uA at fast, as a constant-gm reference does. The benches then judged phase
margin, noise and trim reach at currents the filter never sees. Every op-amp bench now biases its
op-amps from the bias cell. The trim step became 0.160, 0.166 and 0.159 mV at tt, slow and fast,
which is the tracking that the vref/RT reference is meant to give.

The first ``make gbw`` compared the sizing script's typical-corner result with the opamp_gbw bench at
every corner, so slow and fast were judged against the wrong prediction. The script now evaluates the
drawn op-amp at each corner, and the target compares each corner with its own evaluation.

The first calib_trip sweep covered +-0.3 mV, but at the fast corner the systematic offset at mid code
is 0.7 mV, so the sign never flipped and the measurement failed. The sweep now covers +-1.2 mV in the
same 20 uV steps.

The DC level of the floating virtual grounds in opamp_pm and opamp_noise was set by a 1 GOhm resistor
across the integrating capacitor. At the fast corner (85 C) the off switches leak about 0.4 nA into
that node, which pulled the outputs of the four loops that have such a resistor 0.44 V below vref, so
their loop gain, phase margin and noise were taken at the wrong operating point. Both benches now use
10 MOhm, noiseless in the noise bench, and stop when an output sits more than 30 mV from vref. The
worst phase margin is unchanged (loop 6, which has no such resistor), and the op-amp noise moved from
16.2, 14.1 and 20.1 to 16.0, 13.9 and 19.8 nV/rtHz at tt, slow and fast. Both benches were run
again at the five crossings, with the same worst margins and 0.1 to 0.2 nV/rtHz less noise.

filter_noise had the same fault with 1e10 shunts: at tt its held outputs sat 77 to 147 mV from vref,
and more at fast. The shunts are now 10 MOhm (noiseless) and the bench stops when an output sits more
than 30 mV from vref. The frozen-phase output noise to 500 kHz moved from 22.2 and 20.9 to 17.6 and
15.1 uVrms at tt, from 16.9 and 14.0 to 15.1 and 12.3 at slow, and from 52.4 and 62.1 to 27.5 and
26.6 at fast (phase 1 and 2, `signoff sim` of each corner).

The first supply rejection bench froze each phase's switches, as filter_noise does, and drove the
supply with an AC source. It gave 20.8 dB at 100 kHz at tt, 12 dB worse than the held-out run of the
whole filter with 10 mV of ripple (242 uV, 32.3 dB). With a phase frozen, the ripple that the off
switches' n-well junctions couple into a virtual ground is integrated without end, while the running
filter moves a charge of that coupling times the change of the supply once a period, which falls by
2 sin(pi f / fclk), or 24 dB at 100 kHz, and the filter's own loop corrects what is left. The bench
is now a transient of the running core with ripple on the supply, which gives 230 uV (32.8 dB) at tt.

Model
-----

A command bench gets no ngspice start-up file from signoff, so the first decks of the model bench
found no MOS models. The bench writes its own .spiceinit with the kit's osdi lines into each run
folder (model/spice.py).

With stdout and stderr merged, an ngspice note on stderr split a printed figure in the middle of its
digits. The model bench keeps the two apart and logs stderr after stdout.

The slew rate was first to be the largest |dv/dt| of each op-amp output after a step of the series
probe source of opamp_pm. The probe source itself drags the output at over 1000 V/us during its
0.2 ns edge, and OA2's loops rebound against the step faster than they slew. The slew rate is now the
largest slope in the step's own direction from 2 ns after each edge, the smaller of the two edges,
and the bench refuses a figure above 0.6 of the step's linear slope 0.4 V 2 pi ugf, which a linear
loop of 55 to 76 degrees of margin would reach. The first such limit of 0.5 fired at fast on OA2.

With the measured switch charge the model's SFDR came within 2.6 and 5.95 dB of the transistors' at
tt and slow, but at fast it gave 71.8 dB against the transistors' 89.9 dB. The branch bench at fast
returns the largest square term of the three corners (1.8e-3/V), which the model turns into a
second harmonic of -71.8 dBc, while the whole filter at fast shows -89.9 dBc. Without the switch
charge the model gave 85.8, 84.1 and 88.5 dB against 80.5, 80.5 and 89.9 dB. The cause of the
disagreement at fast was not found, so model_sfdr_agreement stays on the pending list.

A third attempt compared the branch bench with the running filter at fast. The filter core with
mid-scale trim was run with one 100 kHz tone at -6 dBFS at reltol 1e-4 (88.8 dB of SFDR), with the
branch plates, virtual grounds and integrator outputs saved. The charge of each transfer was read
across CA and CB late in the holding phase, as the branch bench reads it, and gave negative square
terms: -1.6e-3/V for cin and cfb together, -2.5e-3/V for ccp and -1.8e-3/V for cdamp, against
+1.8e-3/V from the bench. Three causes were tested on copies of the branch bench at fast. Junction
leakage is not it, because with ff devices at 27 C the square term rose to 2.6e-3/V. Without the
creep term in the fit only q1 moved (0.92 to 0.22e-3), and the virtual ground's own square term
stayed under 0.1e-3/V in both circuits. What moved the bench's square term was its 1 kOhm source
resistance: with 1 Ohm sources it became -0.9e-3/V, and it enters at the turn-off of the advanced
switch, whose charge split depends on the impedance behind the signal plate. In the filter only cin
sees such a source, and the advanced switch is shared by the two branches on b1 and the two on b3.
With cin at 1 kOhm, the other branches at 1 Ohm and the charge scaled to the capacitance on the
shared plate, the model gave 82.7 dB at fast, 6.1 dB from the core's 88.8 dB, and with the square
terms read inside the filter it still gave 74.8 dB. So the charge read across the integrating
capacitor, in the bench and in the filter alike, does not act on the output as the model applies
it, and the missing term was not found. The bench was not changed. These runs were made by hand on
the netlists of the CI run of a0d622e at fast.

Linearity and run cost
----------------------

Before the advanced phases the transistors' SFDR was 55.3, 72.3 and 54.7 dB at tt, slow and fast,
each set by the second harmonic: every branch switch opened on the same edge, and the signal-side
switch's channel charge reached the integrating capacitor. With the virtual-ground switches on the
advanced phases the second harmonic fell to -80.5, -80.5 and -89.9 dBc.

The one-tone run that the two SFDR rows need runs at reltol 1e-4 and took 39 to 40 minutes of wall
time a corner in CI, so CI took 51.4 minutes on 8 cores against the 30 aimed for. The settings tried
to make the whole-filter runs cheaper are in the README. None saved a third inside the accuracy
windows, because looser steps at the clock edges move the corner by more than 0.1%. With the benches
split into those with and without the logic (README, Cost of proof), CI took 196.2 core-minutes and
30.5 minutes, still over the budget of 120 core-minutes and 25 minutes.


A 100 kHz tone on a 100-sample record sits on bin 1, whose neighbours are DC and the second
harmonic, so the old test of the bins next to the tone checked nothing there and a tone a tenth of a
bin off passed as a harmonic. A first replacement fitted the tone's drift in frequency by least
squares, but a spur at -62 dBc off the harmonics biased it by 0.07 bins, as much as the error it
was meant to catch. `measure/sfdr.py` now compares the ten samples before the record with its last
ten, which a settled record of tones on its bins repeats exactly. A tone a hundredth of a bin off
moves them by at least 2% of its amplitude, and the test fails above 1%.

The first cut of the benches without the logic ran the SFDR on the core at reltol 1e-4 with
ngspice's default trtol of 7, which the logic's XSPICE devices had always cut to 1 in the whole
filter. It read 77.8, 76.2 and 88.8 dB at tt, slow and fast, against 80.5, 80.5 and 89.9 dB from
the whole filter after calibration. A later start of the record moved the figures by under 0.7 dB,
so the tolerance and not the start-up transient was the cause. trtol 3 and 2 still read 1.3 dB low at
slow and 1.5 dB low at fast, and trtol 1 came within 0.5 dB at every corner, so filter_sfdr sets
trtol 1. On the same core, trtol 7 put the supply rejection at fast 3 dB under the reference, and
filter_psrr keeps trtol 3.

filter_enable at xtrtol 7 with a run shortened to 20.1 us gave one sample at fast a settling time of
17.75 us against 15.25 us in the reference, so the bench keeps xtrtol 5 and its 22.1 us.

The datasheet's response plot took the model's response from its output to an impulse, which
also held the settling from the offsets and the switch charge's constant term, so the model's
curves at tt and slow lay far from the transistors' tones in the committed picture. The plot now
takes the run with no input away first.
