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
    clk -- clockgen -- p1 p1b p2 p2b (held low until run)
               |ck              |                       |
               +--------- calib (SAR, SystemVerilog) ---+
                ^          | trim1[5:0] trim2[5:0] cal zero run done
                | ok
    en --- bias (beta multiplier, start-up, supply monitor, vref/RT trim reference)

The capacitors are whole 150 fF cap_cmim units: cin = cfb = 2, CA = 11, ccp = 6, CB = 9 and
cdamp = 5, which put the corner of the ideal response at 499.1 kHz with 26.3 dB of rejection at
2.5 MHz.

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
     - enable; a rising en, a supply ramp with en high or an en glitch starts a calibration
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

Performance
-----------

@PERFORMANCE@

The power at slow and fast is printed by the same bench but is only judged at tt (1.2 V, 27 C).
The filter noise from .noise freezes the switches in one phase, so it leaves out the folding of the
sampled noise. The model folds the kT/C noise of every branch and the op-amps' sampled noise into
the band, so its figure is the one to design the next stage with.

The supply monitor raises ok once the supply passes about 1.03 V with vref at 0.65 V (1.10 to 1.13 V
with vref at 0.7 V over 30 mismatch samples at each corner) and drops it again about 55 to 62 mV
lower, so 20 mV of supply ripple cannot make it chatter (monitor_threshold and monitor_ripple
benches).

.. figure:: response.png

   Tone gains of the whole filter after calibration at tt, slow and fast (extracted, filter_tones),
   against the model's response at the same corner and the response of the capacitor set with
   ideal op-amps.

Model
-----

The model bench measures these parameters of the extracted op-amp at each corner and the model
reads nothing else. A0 is the incremental gain with both inputs on vref, GB is read at 5 MHz in the
loop's own load, ugf is the loop's unity-gain frequency, which sets the settling time constant, and
the slew rate is the smaller of the two edges of a 0.4 V output step in the same loop.

@PARAMETERS@

The op-amp noise is the larger part of the in-band noise, because each op-amp's input noise is
sampled with a bandwidth of about 50 MHz, and OA1's noise in phase 2 reaches the output with the
filter's gain. The spurs come from the gain falling away from vref. The second harmonic is the
largest, because A0 peaks about 0.1 V below vref.

.. figure:: spectrum.png

   The model's output spectrum at tt for a tone near 100 kHz at -6 dBFS, every noise source on
   (model bench run of the release named in the README).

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
so done rises about 13 us after en, and the output is settled within 1% about 2.3 us later.

@CALIBRATION@

.. figure:: calibration.png

   Output and virtual grounds from power-up through the six decisions to the running filter with a
   DC input of vref + 0.1 V (tt, first mismatch sample, filter_enable of the release run). Each
   decision shows as a ramp of the open-loop outputs, and the virtual grounds settle at vref once
   the filter runs.

Power
-----

@POWER@

Op-amp layout
-------------

The op-amp with its trim DAC, Rz and Cc is drawn in a 135 by 188 um cell (0.025 mm2), DRC clean
and LVS matched (``signoff run signoff/opamp.toml``). The whole filter holds two of them.

.. figure:: opamp_layout.png

   The drawn op-amp (layout/opamp.tcl): trim DAC array at the bottom, switches and inverters, the row
   of tail, bias diode and sink, the input quad, the mirror load and second stage, Rz and the four Cc
   units at the top, and the Metal4 channel on the right.
