simcalbiquad datasheet
======================

simcalbiquad is a self-calibrating 500 kHz second-order Butterworth switched-capacitor low-pass on
IHP SG13G2. It samples at 10 MHz, inverts about vref with unity DC gain, and trims the offsets of its
two op-amps at start-up. Every figure on this page comes from transistor-level simulation in the
runs named beside it, with both op-amps as the Magic extraction of the drawn op-amp (fingers merged)
and every other block as its schematic.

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
(ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs).

Start-up
--------

After en rises (or the supply passes the monitor threshold with en high) the bias starts within
0.2 us and raises ok. The logic leaves reset two cycles later, waits 30 cycles, makes six decisions of
16 cycles for both op-amps, discharges the integrating capacitors for 2 cycles and asserts done about
13 us after ok. The output is settled within 1% about 2.3 us later.

Performance
-----------

Figures from ``signoff run signoff/filter.toml`` in the last CI run of this revision, extracted op-amps.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - -3 dB corner (tones after calibration)
     - 503.0
     - 502.1
     - 503.7
     - kHz
   * - Gain at 50 kHz
     - -0.04
     - -0.02
     - -0.04
     - dB
   * - Rejection at 2.5 MHz against 50 kHz
     - 25.5
     - 25.1
     - 25.7
     - dB
   * - Supply power
     - 0.79
     - 0.49
     - 1.20
     - mW
   * - Op-amp input noise at 100 kHz (.noise estimate)
     - 16.2
     - 14.1
     - 20.1
     - nV/rtHz
   * - Worst phase margin (seven loops)
     - 60.6
     - 62.0
     - 59.0
     - deg
   * - Op-amp offset sigma before trim (30 samples)
     - 0.71
     - 0.67
     - 0.77
     - mV
   * - Trim step
     - 0.160
     - 0.166
     - 0.159
     - mV
   * - Worst offset after calibration (two mismatch samples)
     - 0.26
     - 0.25
     - 0.22
     - mV
   * - Enable to output within 1%
     - 15.35
     - 15.25
     - 15.25
     - us

The power at slow and fast is printed by the same bench but is only judged at tt (1.2 V, 27 C). It
counts the transistors only. The routed calibration logic adds 20.1 uW at the kit's typical Liberty
and 10 MHz (flow bench), which makes 0.810 mW at tt.

The supply monitor raises ok once the supply passes about 1.03 V with vref at 0.65 V (1.10 to 1.13 V
with vref at 0.7 V over 30 mismatch samples at each corner) and drops it again about 55 to 62 mV
lower, so 20 mV of supply ripple cannot make it chatter (monitor_threshold and monitor_ripple
benches).

Op-amp layout
-------------

The op-amp with its trim DAC, Rz and Cc is drawn in a 135 by 188 um cell (0.025 mm2), DRC clean
and LVS matched (``signoff run signoff/opamp.toml``). Its input noise on the extraction is 16.2, 14.1
and 20.1 nV/rtHz at tt, slow and fast.

.. figure:: opamp_layout.png

   The drawn op-amp (layout/opamp.tcl): trim DAC array at the bottom, switches and inverters, the row
   of tail, bias diode and sink, the input quad, the mirror load and second stage, Rz and the four Cc
   units at the top, and the Metal4 channel on the right.

.. figure:: response.png

   Tone gains of the whole filter after calibration at tt, slow and fast (extracted op-amps,
   filter_tones bench of the CI run named above), against the response of the chosen capacitor set with ideal op-amps.
