simcalbiquad datasheet
======================

simcalbiquad is a self-calibrating 500 kHz second-order Butterworth switched-capacitor low-pass on
IHP SG13G2, for channel selection in a low-IF receiver. It samples at 10 MHz, inverts about vref with
unity DC gain, and trims the offsets of its two op-amps at start-up. The figures on this page come
from the runs named beside them. "Extracted" means transistor-level simulation with both op-amps as
the Magic extraction of the drawn op-amp (parallel fingers merged) and every other block as its
schematic. "Model" means the Python model (model/filter.py) with the parameters that the model bench
measured on the extracted op-amp at the same corner.

Design
------

The filter is a single-ended Fleischer-Laker biquad. OA1 integrates the input and feedback charge on
CA in phase 2 (clk low), and OA2 integrates the coupling and damping charge on CB in phase 1, so vout
is valid during phase 2. Each op-amp is a two-stage Miller amplifier with a 6-bit current DAC on its
first-stage load. At start-up the calibration logic runs one successive-approximation search for
both trim codes, reading each op-amp's offset through an auto-zeroed sign buffer while the op-amp
runs open loop, and then starts the filter.

::

              vref
                |
    vin --[cin]---+--[OA1, CA]--+--[ccp]--+--[OA2, CB]--+-- vout (1 pF next stage)
                  ^             |         ^             |
                  +----[cfb]----+---------+---[cdamp]---+
                                |                       |
                      signbuf1 (auto-zeroed)   signbuf2 (auto-zeroed)
                                |sign1                  |sign2
    clk -- clockgen -- p1 p1b p2 p2b p1a p1ab p2a p2ab (held low until run)
               |ck              |                       |
               +--------- calib (SAR, SystemVerilog) ---+
                ^          | trim1[5:0] trim2[5:0] cal zero run done
                | ok
    en --- bias (beta multiplier, start-up, supply monitor, vref/RT trim reference)

The capacitors are whole 150 fF cap_cmim units: cin = cfb = 2, CA = 11, ccp = 6, CB = 9 and
cdamp = 5, which put the corner of the ideal response at 499.1 kHz with 26.3 dB of rejection at
2.5 MHz.

Each branch is sampled on its bottom plate. The switches on the virtual-ground side of a branch
(b1 to n1 and to vref, b3 to n2 and to vref) run on advanced phases p1a and p2a, which turn off 1.2
to 1.8 ns before p1 and p2, and the switches on the signal side (vin, v1, vout) run on p1 and p2.
Once the virtual-ground side is open, the signal-side switch's channel charge has no path onto CA
or CB, and the advanced switches only ever see vref or a virtual ground, so what they inject does
not depend on the signal. This took the second harmonic of a -6 dBFS tone from -55.3 to -80.5 dBc
at tt and the corner from 503.1 to 500.0 kHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin
     - in
     - signal input, full scale vref +- 0.25 V, sampled during phase 2 (clk low)
   * - vout
     - out
     - filtered output, valid during phase 2, drives the next stage's 1 pF sampling capacitor
   * - vref
     - in
     - reference, 0.55 to 0.7 V (0.65 V nominal), from a low-impedance source
   * - clk
     - in
     - 10 MHz clock, 50% duty; clk high is phase 1
   * - en
     - in
     - enable; a rising en, a supply ramp with en high or an en glitch starts a calibration, whose
       trim codes are found at the condition of the enable and held until the next one (Calibration)
   * - bw0, bw1
     - in
     - corner mode, static: 00 and 11 give 500 kHz, 01 gives 250 kHz and 10 gives 1 MHz; taken while
       the filter calibrates and held until the next enable
   * - done
     - out
     - high once calibration has finished and the filter runs
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

Operating conditions
--------------------

Supply 1.14 to 1.26 V, temperature -40 to 85 C. The corners simulated are tt (1.2 V, 27 C), slow
(ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs), with vref at 0.65 V.

The filter samples vin at 10 MHz and has no continuous-time filtering of its own, so an input
within 0.5 MHz of the clock or of one of its multiples (9.5 to 10.5 MHz, 19.5 to 20.5 MHz and so
on) folds into the passband unattenuated. The stage ahead of vin must suppress those bands as far
as the application needs. A second-order Butterworth low-pass with its corner at 2 MHz, for
example, loses 0.02 dB at 500 kHz and gives 27 dB at 9.5 MHz.

Performance
-----------

Figures from the CI run named in the README (commit 4edea4e), all at vref = 0.65 V. Every locked row is met there. The source column says where each figure comes from. The SFDR, the supply rejection and the model bench's transistor corner come from the filter core with the trim codes at mid-scale on nominal devices, without the calibration logic, and were held against the whole filter after calibration within the windows of the README (Cost of proof).

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 25

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Source
   * - -3 dB corner, seven tones after calibration
     - 499.8
     - 501.6
     - 498.9
     - kHz
     - extracted (filter_tones)
   * - Gain at 50 kHz
     - -0.028
     - -0.028
     - -0.023
     - dB
     - extracted (filter_tones)
   * - Rejection at 2.5 MHz against 50 kHz
     - 25.6
     - 24.9
     - 25.8
     - dB
     - extracted (filter_tones)
   * - Supply power, transistors
     - 0.792
     - 0.489
     - 1.199
     - mW
     - extracted (filter_tones)
   * - Enable to output within 1%
     - 15.45
     - 15.25
     - 15.25
     - us
     - extracted (filter_enable, two mismatch samples)
   * - Offset after calibration, worst op-amp
     - 0.23
     - 0.28
     - 0.29
     - mV
     - extracted (filter_enable, two mismatch samples)
   * - SFDR, 100 kHz at -6 dBFS
     - 80.7
     - 80.2
     - 89.8
     - dB
     - extracted, core with mid-scale trim on nominal devices (filter_sfdr, reltol 1e-4)
   * - Second and third harmonic of that tone
     - -80.7, -95.4
     - -88.7, -80.2
     - -89.8, -95.3
     - dBc
     - extracted, core (filter_sfdr)
   * - Supply rejection, 10 mV of 100 kHz ripple, input at vref
     - 31.1
     - 32.4
     - 29.1
     - dB
     - extracted, core with mid-scale trim on nominal devices (filter_psrr)
   * - Op-amp input noise at 100 kHz
     - 16.0
     - 13.9
     - 19.8
     - nV/rtHz
     - extracted, .noise estimate (opamp_noise)
   * - Worst phase margin, seven loops
     - 69.3
     - 70.7
     - 67.3
     - deg
     - extracted (opamp_pm)
   * - Op-amp offset sigma before trim, 30 samples
     - 0.70
     - 0.67
     - 0.75
     - mV
     - extracted (opamp_offset)
   * - Trim reach from mid code, weaker side
     - 4.99
     - 5.18
     - 4.94
     - mV
     - extracted (opamp_trim)
   * - Filter output noise to 500 kHz, phase 1 and phase 2 frozen
     - 18.1, 15.6
     - 15.5, 12.6
     - 29.1, 28.6
     - uVrms
     - extracted, .noise estimate (filter_noise)
   * - Advance of the virtual-ground switches' phases
     - 1.41 to 1.42
     - 1.79 to 1.80
     - 1.20 to 1.21
     - ns
     - schematic (clockgen_check)
   * - Non-overlap of the two phases
     - 1.62
     - 1.72
     - 1.56
     - ns
     - schematic (clockgen_check)
   * - -3 dB corner, four tones, 100 kHz reference
     - 500.0
     - 502.2
     - 499.4
     - kHz
     - extracted, core with mid-scale trim (model bench)
   * - -3 dB corner, four tones, 100 kHz reference
     - 498.0
     - 498.1
     - 497.8
     - kHz
     - model
   * - Model corner against the transistors
     - 0.37
     - 0.74
     - 0.31
     - %
     - model and extracted (model bench)
   * - SFDR, tone near 100 kHz at -6 dBFS
     - 77.8
     - 86.5
     - 71.8
     - dB
     - model
   * - In-band output noise with kT/C, to 500 kHz
     - 139
     - 110
     - 180
     - uVrms
     - model
   * - of which kT/C of the four branches
     - 77
     - 68
     - 84
     - uVrms
     - model
   * - Dynamic range, full-scale sine over in-band noise
     - 62.1
     - 64.1
     - 59.8
     - dB
     - model

The power at slow and fast is printed by the same bench but is only judged at tt (1.2 V, 27 C),
where the specification sets it. At fast (1.26 V, 85 C) the filter draws 1.199 mW, over the 1.1 mW
that the specification sets at tt, and at slow (1.14 V, -40 C) 0.488 mW. The model's SFDR at fast
lies 18 dB under the transistors', because the switch charge that the branch bench measures there
has a square term the filter does not show (the goal that holds the two within 6 dB is open). The supply rejection is set by the op-amps' own rejection and the
switches' n-wells on the supply. The filter noise from .noise freezes the switches in one phase, so it leaves out the folding of the
sampled noise. The model folds the kT/C noise of every branch and the op-amps' sampled noise into
the band, so its figure is the one to design the next stage with.

The supply monitor raises ok once the supply passes about 1.03 V with vref at 0.65 V (1.10 to 1.13 V
with vref at 0.7 V over 30 mismatch samples at each corner) and drops it again about 55 to 62 mV
lower, so 20 mV of supply ripple cannot make it chatter (schematic of the bias cell, monitor_threshold and monitor_ripple
benches).

.. figure:: response.png

   Tone gains of the whole filter after calibration at tt, slow and fast (extracted, filter_tones),
   against the model's response at the same corner and the response of the capacitor set with
   ideal op-amps.

Corner modes
------------

bw moves the corner at the same 10 MHz clock. Each mode has its own whole-unit capacitor set, and
the units that a mode adds join through bank switches once the filter runs, so calibration is the
same in every mode. The figures come from the filter core with mid-scale trim on nominal devices
(filter_bw10 and filter_bw01, the 1 MHz mode's rise from the whole filter with the logic,
filter_enable_bw10).
The tt column is from the CI run named in the README, and slow and fast from `make modes` on the same
revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - 250 kHz mode (bw 01), corner
     - 250.83
     - 250.67
     - 250.90
     - kHz
   * - 250 kHz mode, gain at 50 kHz
     - -0.037
     - -0.048
     - -0.040
     - dB
   * - 250 kHz mode, gain at 650 kHz less the capacitor set's ideal
     - 0.07
     - 0.19
     - 0.06
     - dB
   * - 1 MHz mode (bw 10), corner
     - 1020.6
     - 1037.8
     - 1014.0
     - kHz
   * - 1 MHz mode, gain at 100 kHz
     - -0.056
     - -0.027
     - -0.049
     - dB
   * - 1 MHz mode, gain at 2.5 MHz less the capacitor set's ideal
     - 0.77
     - 1.29
     - 0.55
     - dB
   * - 1 MHz mode, 10 to 90% rise of a step after done (whole filter)
     - 0.37
     -
     -
     - us
   * - Phase margin, worst loop in the 250 kHz and 1 MHz modes (extracted)
     - 69.3
     - 70.7
     - 67.3
     - deg

The 1 MHz mode sits 1.4 to 3.7% above its nominal corner with less attenuation at 2.5 MHz than its
capacitor set gives, because at a clock ratio of 10 each phase leaves the branches and OA2 too
little time to settle. At slow the gain at 2.5 MHz lies 1.29 dB above the set's ideal, over the
1 dB that we hold it to. The 250 kHz mode lies within 0.3% of its set. The corner of every mode
follows fclk.

.. figure:: modes.png

   Ideal responses of the three capacitor sets with ideal op-amps, and the tone gains of the mode
   benches on the transistors.

.. figure:: corner_fclk.png

   Corner of each mode against the clock, from its capacitor set with ideal op-amps.

Fourth-order cascade (filter4)
------------------------------

filter4 is a fourth-order Butterworth low-pass with its -3 dB corner at 500 kHz, built from the same
cells as the second order. Two sections follow each other, the low-Q section first, each with its
own two op-amps, and one bias cell, one clock generator and one calibration search serve all four
op-amps. Each section inverts, so filter4 passes DC at +1. It has no corner modes. The top is the
filter4 subcircuit in cells/filter4.spice.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin
     - in
     - signal input, full scale vref +- 0.25 V, sampled during phase 2 (clk low)
   * - vout
     - out
     - filtered output, non-inverting, valid during phase 2, drives the next stage's 1 pF
   * - vref, clk, en, done, vdd, vss
     - 
     - as for the second order

The unit sets are solved together in z for a maximally flat cascade (filter/cascade.py). With
ideal op-amps they give a corner of 500.48 kHz, 0.68 dB of droop at 400 kHz and 52.51 dB of
rejection at 2.5 MHz. For a full-scale input at any frequency the op-amp outputs peak at 0.227,
0.250, 0.168 and 0.252 V from vref, inside the 0.3 V that each section is scaled for.

.. list-table::
   :header-rows: 1

   * - Section
     - cin = cfb
     - CA
     - ccp
     - CB
     - cdamp
   * - low Q, first
     - 2
     - 13
     - 11
     - 13
     - 10
   * - high Q, second
     - 2
     - 10
     - 6
     - 11
     - 3

The tones and the swing are from the core of both sections with mid-scale trim on nominal devices
(filter4_tones), the offsets, settling and power from the whole of filter4 with the logic and two
fixed-seed mismatch samples (filter4_enable), all with the op-amps extracted, from ``make cascade``
on the revision that the README names.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Unit
   * - Rejection of 2.5 MHz against 50 kHz
     - 51.71
     - 50.85
     - 52.05
     - dB
   * - -3 dB corner
     - 499.11
     - 501.46
     - 498.95
     - kHz
   * - Gain at 50 kHz
     - -0.044
     - -0.049
     - -0.040
     - dB
   * - Gain at 400 kHz
     - -0.69
     - -0.65
     - -0.68
     - dB
   * - Offset after calibration, worst of four op-amps and two samples
     - 0.263
     - 0.251
     - 0.288
     - mV
   * - Enable to output settled within 1%
     - 15.65
     - 16.45
     - 15.65
     - us
   * - Power, transistors, two samples
     - 1.57, 1.66
     - 0.96, 1.05
     - 2.37, 2.48
     - mW
   * - Phase margin, worst of 13 loops
     - 70.7
     - 72.7
     - 64.8
     - deg
   * - Output noise to 500 kHz, frozen-phase .noise, phase 1 and 2
     - 17.5, 14.2
     - 15.0, 11.7
     - 27.4, 24.3
     - uVrms
   * - SFDR, tone near 100 kHz at -6 dBFS, core
     - 76.4
     - 70.7
     - 82.8
     - dB
   * - Corner of the model with the measured op-amp parameters
     - 498.14
     - 498.37
     - 497.90
     - kHz

The power limit of 2.2 mW holds at 1.2 V and 27 C. The routed four-op-amp logic adds 27.0 uW at the
kit's typical Liberty, so filter4 draws at most 1.69 mW there, about twice the second order's
0.82 mW. The transistors give 0.5 to 1.7 dB less rejection than the capacitor set, least at slow,
where the model with the measured op-amp parameters keeps 52.5 dB, because the model leaves out the
switches' resistance.

.. figure:: cascade.png

   filter4's response against the second order's, each with ideal op-amps, and the tone gains of
   filter_tones and filter4_tones at tt (extracted).

Model
-----

The model bench measures these parameters of the extracted op-amp at each corner and the model
reads nothing else. A0 is the incremental gain with both inputs on vref, GB is read at 5 MHz in the
loop's own load, ugf is the loop's unity-gain frequency, which sets the settling time constant, and
the slew rate is the smaller of the two edges of a 0.4 V output step in the same loop.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - A0 at vref
     - 57.0
     - 57.9
     - 56.7
     - dB
   * - Lowest A0 within vref +- 0.25 V
     - 54.3
     - 55.2
     - 54.7
     - dB
   * - GB, every configuration
     - 61.0 to 61.2
     - 48.1 to 48.3
     - 76.4 to 76.6
     - MHz
   * - Loop ugf, OA1 integrating and holding
     - 34.6, 47.6
     - 28.3, 39.0
     - 41.7, 56.7
     - MHz
   * - Loop ugf, OA2 integrating and holding
     - 35.3, 43.9
     - 29.7, 36.1
     - 42.5, 52.2
     - MHz
   * - Slew rate, OA1 integrating, OA2 integrating
     - 29.4, 31.9
     - 19.0, 19.7
     - 40.4, 46.0
     - V/us
   * - Input noise at 100 kHz
     - 16.0
     - 13.9
     - 19.8
     - nV/rtHz
   * - Trim step
     - 0.160
     - 0.166
     - 0.159
     - mV
   * - SFDR record
     - 65,536
     - 65,536
     - 131,072
     - samples
   * - Mean in-band noise bin of that record
     - -91.2
     - -93.2
     - -91.9
     - dBc

The loop's ugf over its GB (0.53 to 0.60 in the integrating phases) lies below the capacitive
feedback factor, because the second pole lowers the crossover. The model uses that ratio as beta, so
the time constant 1/(2 pi ugf) is the loop's own. A phase lasts about 48 ns, 8 to 12 time constants,
and no step of a full-scale signal slews, so the op-amps' finite gain is what moves the model's
corner, by about 0.3% below the capacitor set's 499.5 kHz on the same four tones. The model also
carries the switch charge of each branch as a cubic in the level it samples, measured at each
corner on one branch with its own switches and the clock generator's phases (model/branch_charge.sp).
The transistors' corner lies 0.3 to 0.75% above the model's.

The op-amp noise is the larger part of the in-band noise, because each op-amp's input noise is
sampled with a bandwidth of about 50 MHz, and OA1's noise in phase 2 reaches the output with the
filter's gain. The spurs come from the gain falling away from vref and from the square term of the
switch charge. At tt the charge takes the model's SFDR from 85.8 to 77.8 dB.

.. figure:: spectrum.png

   Output spectrum at tt for a tone near 100 kHz at -6 dBFS: the model with and without its noise
   (upper), and the 100 samples of the transistors' one-tone run on the core with mid-scale trim
   (lower), from the model bench and filter_sfdr of the CI run named in the README.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles of ck
     - Time at 10 MHz
   * - en and ok high, reset leaves through two flip-flops
     - 2
     - 0.2 us
   * - wait for the bias and op-amps
     - 30
     - 3.0 us
   * - six decisions for both op-amps at once: 2 cycles of auto-zero, 14 open loop
     - 96
     - 9.6 us
   * - integrating capacitors discharged, then run and done rise
     - 2
     - 0.2 us

The bias starts within 0.2 us of en (or of the supply passing the monitor threshold with en high),
so done rises about 13 us after en, and the output is settled within 1% about 2.3 us later
(filter_enable of the CI run, extracted).

The trim DAC moves the offset by one step a code, and the search leaves each op-amp between zero and
one step above zero offset, widened by the decision error. ``python3 doc/plots.py`` runs the model's
search (``model.calibrate``) on 10,000 offsets drawn with each corner's sigma, with the step that the
model bench measured and the decision error of ``make trip`` (7.3, 6.2 and 6.8 uV, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma before trim
     - Trim step
     - Residual, model
     - Residual rms, model
     - After calibration, transistors
   * - tt
     - 0.70 mV
     - 0.160 mV
     - -0.007 to 0.168 mV
     - 0.093 mV
     - 0.18 to 0.29 mV
   * - slow
     - 0.67 mV
     - 0.166 mV
     - -0.006 to 0.172 mV
     - 0.097 mV
     - 0.16 to 0.24 mV
   * - fast
     - 0.75 mV
     - 0.159 mV
     - -0.007 to 0.166 mV
     - 0.092 mV
     - 0.14 to 0.21 mV

The reach from mid code is 4.94 mV or more on the weaker side, over six sigma at every corner. The
offsets after calibration on transistors (filter_enable, two mismatch samples a corner, both
op-amps) are up to 0.13 mV above the model's residual, because the model leaves out the spread of the
DAC's steps and the switch charge that differs between the decision and the running filter. All stay
under the 1 mV limit.

The codes are found at the temperature and supply of the enable and then held while the filter runs,
so the offset follows the temperature and the supply from there on. A code held from one end of the
temperature range to the other can leave an offset above 1 mV, so a system that needs 1 mV after a
large change of temperature cycles en to run the search again. filter4's search finds and holds the
codes of its four op-amps in the same way.

.. figure:: calibration.png

   Output and virtual grounds from power-up through the six decisions to the running filter with a
   DC input of vref + 0.1 V (tt, first mismatch sample, filter_enable of the CI run). Each
   decision shows as a ramp of the open-loop outputs, and the virtual grounds settle at vref once
   the filter runs.

Power
-----

At tt (1.2 V, 27 C, 10 MHz). The op-amp and bias cell currents are the operating point of the model
bench's gain sweep, the total is filter_tones, and the logic is the flow bench's power at the kit's
typical Liberty.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Share
   * - Two op-amps, 299.5 uA each
     - 0.719 mW
     - 89%
   * - Bias cell, 49.9 uA
     - 0.060 mW
     - 7%
   * - Clock generator, switches, sign buffers and kit cells (the rest of filter_tones)
     - 0.013 mW
     - 1%
   * - Calibration logic, routed (flow bench)
     - 0.025 mW
     - 3%
   * - Total
     - 0.816 mW
     - 

The limit is 1.1 mW at 1.2 V and 27 C. At fast the transistors draw 1.20 mW, which the specification
does not judge.

Op-amp layout
-------------

The op-amp with its trim DAC, Rz and Cc is drawn in a 135 by 188 um cell (0.025 mm2), DRC clean
and LVS matched (``signoff run signoff/opamp.toml``). The whole filter holds two of them.

.. figure:: opamp_layout.png

   The drawn op-amp (layout/opamp.tcl): trim DAC array at the bottom, switches and inverters, the row
   of tail, bias diode and sink, the input quad, the mirror load and second stage, Rz and the four Cc
   units at the top, and the Metal4 channel on the right.
