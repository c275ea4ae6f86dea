# simcalbiquad: self-calibrating 500 kHz switched-capacitor low-pass on IHP SG13G2

simcalbiquad is a channel-select filter for the low-IF baseband of a narrowband receiver. It is a
second-order Butterworth low-pass with its -3 dB corner at 500 kHz, clocked at 10 MHz, built as a
single-ended Fleischer-Laker biquad on sg13_lv devices, cap_cmim capacitors and rppd resistors of the
IHP SG13G2 PDK. Its two Miller op-amps each carry a 6-bit current trim DAC, and a successive-approximation
search trims both offsets below 1 mV at start-up, with no comparator. It runs from 1.14 to 1.26 V over
-40 to 85 C, with a reference (vref, 0.55 to 0.7 V) and the clock supplied from outside. Full scale is
0.5 V peak-to-peak around vref. The output is inverting (DC gain -1 about vref). A two-bit input bw
moves the corner to 250 kHz or 1 MHz at the same clock, and bw tied low gives the 500 kHz filter.
A second top, filter4, cascades two such sections with their own unit sets into a fourth-order
Butterworth low-pass at 500 kHz, with about 52 dB of rejection at 2.5 MHz against 26 dB for the
second order, four op-amps and one search that trims them all.

```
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
              ^    ^     | trim1[5:0] trim2[5:0] cal zero run done
              | ok |     | sel250 sel1m selnot500 (corner banks, low until run)
                   bw[1:0]
  en --- bias (beta multiplier, start-up, supply monitor, vref/RT trim reference)
```

Every analog block is a SPICE subcircuit at transistor level, one block a file in `cells/`. The
63 unit devices of the trim DAC are typed out by `cells/trimdac.py`, which is committed beside its
output, and the repeated capacitor and switch instances of `cells/filter.spice` were first typed out
by a one-off script and are maintained by hand since. The calibration logic is synthesisable
SystemVerilog, co-simulated with the transistors in ngspice through d_cosim and Icarus, and taken
through the stock OpenROAD flow. The op-amp is drawn by a Magic script from the kit's device
generators, and its extraction replaces the schematic of both op-amps in every bench.

## Results

The figures below are from one `.ci/run` on a fresh clone with an empty HOME and nothing else
running, on commit 4edea4e, taken from its `build/signoff/filter/spec/table.md`, `values.csv` and run
folders. In every bench that holds an op-amp, the op-amp is the Magic extraction of the drawn layout
(capacitance only) with its parallel fingers merged, which enters through the `extracted` key, so
signoff's own table calls it a netlist and marks the rows "on the schematic". Every other block
(bias, clock generator, switches, sign buffers, kit logic cells) is simulated from its schematic
netlist with estimated wire loads. filter_tones and filter_enable run the whole filter with the
logic after calibration. The SFDR, the supply rejection and the model bench's transistor corner come
from the filter core with the trim codes at mid-scale on nominal devices, without the logic (see
Cost of proof). The corner modes' tone figures come from the core in the mode at tt, and their slow
and fast columns from `make modes` on the same revision (see Corner modes). Model figures come from
the Python model with the parameters that the model bench measured on that netlist at the same
corner. The run ended with `SIGNOFF OPEN` for the filter (the one item that misses is the goal
model_sfdr_agreement, which is on the pending list), `SIGNOFF PASS` for the op-amp, and exit code 0.
The `.ci/run` of 5526b34, which added filter4, gave the same figures for every row of this table
that we compared with its `table.md` (all but the op-amp's layout rows, the supply monitor and the
clock rows, which were not read again), a hold slack of 0.126 ns for the flow, and `SIGNOFF OPEN`
for the filter, `SIGNOFF PASS` for filter4 and the op-amp, and exit code 0.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Rejection of 2.5 MHz against 50 kHz (dB) | at least 20 | 25.55 | 24.88 | 25.76 | met |
| -3 dB corner from tones (kHz) | 475 to 525 | 499.82 | 501.57 | 498.93 | met, extracted op-amps |
| Passband gain at 50 kHz (dB) | -0.3 to 0.3 | -0.028 | -0.028 | -0.023 | met |
| Power at 1.2 V, 27 C (mW) | at most 1.1 | 0.792 | 0.489 | 1.199 | met at tt, transistors only (see below); slow and fast printed |
| Op-amp input noise at 100 kHz (nV/rtHz), .noise estimate | at most 25 (stretch 15) | 16.0 | 13.9 | 19.8 | met, extracted; stretch missed at tt and fast |
| Filter output noise to 500 kHz (uVrms), frozen-phase .noise estimate, phase 1 and 2 | none | 18.1, 15.6 | 15.5, 12.6 | 29.1, 28.6 | printed |
| Phase margin, six op-amp configurations and the trim reference loop (deg) | at least 55 | 69.3 | 70.7 | 67.3 | met, extracted (worst of seven loops) |
| Op-amp offset sigma before trim, 30 samples (mV) | none | 0.703 | 0.666 | 0.753 | printed |
| Trim reach from mid code, weaker side (mV) | at least 0 | 4.99 | 5.18 | 4.94 | met |
| Trim coverage, reach over five sigma, worst corner | at least 1 | | | 1.31 | met |
| Offset after calibration at the condition of the enable, two mismatch samples, both op-amps (mV) | at most 1 | 0.225 | 0.282 | 0.287 | met |
| Enable to output settled within 1% (us) | at most 20 | 15.45 | 15.25 | 15.25 | met |
| Bias start-up to within 5% (us), supply ramp and en toggle | at most 2 | 0, 0.09 | 0, 0.12 | 0, 0.12 | met |
| Supply at which ok rises with vref at 0.7 V, 30 samples (V) | at most 1.14 (own row) | 1.104 to 1.128 | 1.103 to 1.127 | 1.106 to 1.130 | met |
| Rising edges of ok on a 1 ms ramp with 20 mV of 1 MHz ripple | exactly 1 (own row) | 1 | 1 | 1 | met |
| Advance of the four turn-off edges of the advanced phases (ns) | 1 to 2 (own row) | 1.41 to 1.42 | 1.79 to 1.80 | 1.20 to 1.21 | met |
| Non-overlap of the two phases, both ways (ns) | 1 to 3 (own row) | 1.62 | 1.72 | 1.56 | met |
| Model corner against transistors, four tones on the core (%) | at most 3 | 0.40 | 0.81 | 0.33 | met (model 498.0, 498.1, 497.8 kHz; transistors 500.0, 502.2, 499.4 kHz) |
| SFDR, tone near 100 kHz at -6 dBFS, transistors, core with mid-scale trim (dB) | at least 60 (own row) | 80.7 | 80.2 | 89.8 | met (second harmonic -80.7, -88.7, -89.8 dBc; third -95.4, -80.2, -95.3 dBc) |
| SFDR, tone near 100 kHz at -6 dBFS, model (dB) | at least 60 (stretch) | 77.7 | 86.2 | 71.8 | met |
| Model SFDR against the transistors', goal model_sfdr_agreement (dB) | at most 6 (own goal) | 3.0 | 6.05 | 18.0 | missed at slow and fast, pending |
| Supply rejection at 100 kHz, 10 mV of ripple, core (dB) | none (own row) | 31.1 | 32.4 | 29.1 | printed (277, 239 and 351 uV at the output; 32.5, 33.8 and 30.1 dB before the banks) |
| Falls of ok after its first rise, in the core runs (filter_sfdr, the model's four tones, filter_psrr) | 0 (own rows) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | met |
| In-band output noise with kT/C, model (uVrms) | none | 140 | 111 | 183 | printed by the model bench |
| Dynamic range, model (dB) | none | 62.0 | 64.0 | 59.7 | printed by the model bench |
| 1 MHz mode: corner from tones, core (kHz) | 950 to 1050 (own row) | 1020.6 | 1037.8 | 1014.0 | met (slow and fast from make modes) |
| 1 MHz mode: gain at 100 kHz (dB) | -0.3 to 0.3 (own row) | -0.056 | -0.027 | -0.049 | met |
| 1 MHz mode: gain at 2.5 MHz against the capacitor set's ideal (dB) | -1 to 1 (own row) | 0.77 | 1.29 | 0.55 | missed at slow, pending |
| 250 kHz mode: corner from tones, core (kHz) | 237.5 to 262.5 (own row) | 250.83 | 250.67 | 250.90 | met |
| 250 kHz mode: gain at 50 kHz (dB) | -0.3 to 0.3 (own row) | -0.037 | -0.048 | -0.040 | met |
| 250 kHz mode: gain at 650 kHz against the capacitor set's ideal (dB) | -1 to 1 (own row) | 0.07 | 0.19 | 0.06 | met |
| 1 MHz mode with the logic: 10 to 90% rise after done (us), bank lines in calibration and running | 0.25 to 0.5, 0 and 3 (own rows) | 0.37, 0, 3 | | | met |
| 1 MHz mode with the logic: offset after calibration, nominal devices (mV) | at most 1 (own row) | 0.291, 0.286 | | | met |
| Phase margin in the 250 kHz and 1 MHz modes, worst of seven loops (deg) | at least 55 (own row) | 69.3 | 70.7 | 67.3 | met, extracted |
| Logic bench failures, reset unknowns | 0 | 0, 0 | | | met (Icarus) |
| Flow setup and hold slack (ns), violations | at least 0, 0 | 78.6, 0.126, 0 | | | met (ORFS, slow and fast Liberty; the module now carries the ports of a third and fourth op-amp, tied off when N is 2) |
| Drawn op-amp: DRC errors, LVS | 0, match | 0, 109 devices and 13 ports | | | met (signoff/opamp.toml) |
| Drawn op-amp: input noise at 100 kHz, Magic's own extraction (nV/rtHz) | at most 25 | 16.0 | 13.9 | 19.8 | met (signoff/opamp.toml) |

With the advanced clock phases the transistors' corner came down to within 0.5% of the capacitor
set's 499.1 kHz (it was 0.6 to 0.9% above it), and the model, which carries the measured switch
charge of each branch, lies 0.3 to 0.75% under the transistors. The model's remaining offset is its
finite A0 (57 dB at vref). The offset sigmas come from the merged extraction, which draws one
mismatch sample for each merged device instead of one for each finger group of the schematic, so a
30-sample sigma carries about 13% of spread. The model's figures, its parameters at each corner and
the calibration residual are in doc/datasheet.rst.

The model's SFDR at fast (71.8 dB) lies 18 dB under the transistors' (89.7 dB). The branch charge
measured at fast has the largest square term of the three corners (1.8e-3/V against 0.7e-3/V at
tt), and the model turns it into a second harmonic of -71.8 dBc that the filter does not show. A
third attempt read the charge inside the running core at fast and found the cause neither in
leakage, nor in the fit, nor in the virtual ground, so the goal stays on the pending list with its
three recorded attempts (see doc/failures.rst).

The power row counts the transistors only, because the co-simulated logic draws no current in
ngspice. The routed logic adds 24.8 uW at the kit's typical Liberty (1.2 V, 25 C) and the 10 MHz clock
(the flow bench's power_uw, 20.1 uW before the bw synchroniser and the bank-line registers), so the
filter draws 0.816 mW in all, within the 1.1 mW limit.

Planted faults: a Metal2 strap left across the nulling resistor (phase margin 33.4 deg at fast) and
Cc drawn at half area (43.1 deg at fast) are caught by phase_margin, a search that keeps a bit on the
wrong sign by logic_bench, an input-pair unit wired to the wrong drain by the op-amp's LVS, and the
advanced clock drivers fed from the late NAND (`tests/faults/late_vg.patch`) by clock_advance, with
an advance of 0.001 to 0.006 ns. All five were caught in the CI run named above.

The half-area Cc is also the fault that moves the model. We ran the model bench once at tt on a copy
with `tests/faults/half_cc.patch` applied and once on a copy with only its `signoff/filter.toml` part
(so both simulate Magic's own extraction, one device a finger), with `signoff sim signoff/filter.toml
model --corner tt`. Each took 29.6 minutes on one core. The parameters and the transistor corners
below are from those runs. Their SFDR record was read with noise before the model took its spurs
from a record without noise, so the model figures are from `python3 model/filter.py` on each run's
params.json with the model of this revision.

| Figure (tt) | Cc as drawn | Cc at half area |
|---|---|---|
| GB read in OA1's integrating loop (MHz) | 61.1 | 118.5 |
| ugf of that loop (MHz) | 33.5 | 56.4 |
| Slew rate, OA1 integrating, OA2 integrating (V/us) | 30.8, 32.8 | 46.9, 50.4 |
| A0 at vref (dB) | 56.95 | 56.95 |
| Model corner, 4 tones (kHz) | 497.45 | 497.31 |
| Transistor corner, 4 tones (kHz) | 503.03 | 502.25 |
| corner_error_pct | 1.11 | 0.98 |
| In-band output noise with kT/C, model (uVrms) | 136.9 | 190.2 |
| of which the op-amps (uVrms) | 113.1 | 173.9 |
| Dynamic range, model (dB) | 62.2 | 59.4 |
| SFDR, model (dB) | 85.8 | 84.6 |

GB doubles in every configuration, as the half area says. The settling was already complete within
a phase, so the corner hardly moves, and the figure that moves is the noise. Each op-amp's sampled
noise grows with the bandwidth of its loop, so the dynamic range falls by 2.9 dB. The fault still
fails phase_margin in CI.

### filter4

filter4's rows are in `signoff/filter4.toml`, which CI runs whole, and in `cascade/filter4.toml`,
which `make cascade` runs with them. The tones come from the core of both sections with the trim
codes at mid-scale on nominal devices (filter4_tones), and the offsets, the settling and the power
from the whole of filter4 with the co-simulated logic and two fixed-seed mismatch samples
(filter4_enable). The op-amps are the merged extraction in every bench, as above. The figures
below are from `make cascade` on 8a557cf, whose circuit, benches and settings are those of the CI
run of 5526b34, which gave the same figures for every row of signoff/filter4.toml. The clock rows,
added after `make cascade` had started, come from `signoff sim` of clockgen_check4 at each corner
and from that CI run, which agree. The SFDR, the model's figures and the slow and fast columns
of the calibration rows come from `make cascade` alone, which ended with `SIGNOFF PASS` (its 18 spec items,
the goal filter4_model_agreement at 0.62% and the planted fault third_trim).

| Row (own rows) | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Rejection of 2.5 MHz against 50 kHz, core (dB) | at least 50 | 51.71 | 50.85 | 52.05 | met (52.51 with ideal op-amps) |
| -3 dB corner from tones, core (kHz) | 475 to 525 | 499.11 | 501.46 | 498.95 | met |
| Passband gain at 50 kHz, core (dB) | -0.3 to 0.3 | -0.044 | -0.049 | -0.040 | met |
| Largest op-amp output excursion in the tone run, 240 mV peak input (V) | at most 0.3 | 0.096 | 0.095 | 0.099 | met |
| Offset after calibration, two mismatch samples, four op-amps (mV) | at most 1 | 0.263 | 0.251 | 0.288 | met (slow and fast from make cascade) |
| Enable to output settled within 1% (us) | at most 20 | 15.65 | 16.45 | 15.65 | met (slow and fast from make cascade) |
| Power at 1.2 V, 27 C, whole filter4, transistors (mW) | at most 2.2 | 1.566, 1.664 | 0.964, 1.052 | 2.373, 2.485 | met at tt; slow and fast printed |
| Phase margin, four op-amps in each phase and calibration, and the trim converter loop (deg) | at least 55 | 70.7 | 72.7 | 64.8 | met, extracted (worst of 13 loops) |
| Advance of the advanced phases, filter4 loads (ns) | 1 to 2 | 1.41 to 1.42 | 1.81 | 1.19 to 1.20 | met |
| Non-overlap of the two phases, filter4 loads (ns) | 1 to 3 | 1.70 | 1.83 | 1.63 | met |
| Output noise to 500 kHz, frozen-phase .noise estimate, phase 1 and 2 (uVrms) | none | 17.5, 14.2 | 15.0, 11.7 | 27.4, 24.3 | printed |
| Falls of ok after its first rise, core tone run | 0 | 0 | 0 | 0 | met |
| SFDR, tone near 100 kHz at -6 dBFS, core with mid-scale trim (dB) | at least 60 | 76.4 | 70.7 | 82.8 | met (second harmonic -76.4, -75.2, -82.8 dBc; third -91.1, -70.7, -92.0 dBc; make cascade) |
| SFDR of the cascade model at -6 dBFS (dB) | none | 84.3 | 83.2 | 85.6 | printed (make cascade) |
| Model corner against the transistors' (%) | at most 3 (goal) | 0.19 | 0.62 | 0.21 | met (model 498.14, 498.37, 497.90 kHz; make cascade) |
| Logic bench failures, reset unknowns, four op-amps | 0 | 0, 0 | | | met (Icarus) |
| Flow of the four-op-amp logic: setup and hold slack (ns), violations | at least 0, 0 | 78.6, 0.129, 0 | | | met (ORFS, slow and fast Liberty) |

The two power figures at each corner are the two mismatch samples, whose bias currents differ by
about 6%. The routed four-op-amp logic adds 27.0 uW at the kit's typical Liberty, so filter4 draws
at most 1.69 mW at tt in all. Its rejection lies 0.5 to 1.7 dB under its capacitor set's 52.51 dB,
least at slow, while the model with the measured op-amp parameters gives 52.5 dB at every corner.
The model has no switch resistance, and the 1 MHz mode of the second order, where the settling is
shortest, shows the same kind of gap. The planted fault `tests/faults/third_trim.patch`, in which
the search never sets the third op-amp's code, fails logic4_bench (3806 failures on a scratch copy
with the patch applied), and the CI run of 5526b34 caught it.

## Getting started

The project needs the tools of the `chip` machine image: ngspice 45, Icarus Verilog 13, Magic,
OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 PDK in `$PDK_ROOT`, Python 3.11 with KLayout's
Python module, and the sign-off command `signoff`.
`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the logic, draws and extracts the op-amp, and runs the whole filter from power-up at the typical corner. It says first what it simulates and that the transient takes about 12 minutes on one core (11.5 minutes for filter_tones at tt in the CI run named under Results, with every core busy), prints the elapsed time once a minute while it runs, and ends with the simulation time and a table of the judged figures |
| `make check` | installs the Python packages, runs the unit tests, draws the op-amp and measures our two layout rules on it, and then runs `signoff run` on every configuration in `signoff/` (this is what CI runs) |

Other targets: `make test` (unit tests), `make bench BENCH=opamp_pm CORNER=slow` (one bench at one
corner), `make layout` (the op-amp's GDS and its merged extraction), `make rules`, `make layout-png`,
`make gbw` (op-amp gm1, GB and slew rate against the sizing script), `make trip` (one calibration
decision against a forced residual at each corner), `make crossings`, `make reference` (the
reference runs of Cost of proof), `make modes` (the corner modes' tone benches at slow and fast),
`make cascade` (filter4's SFDR, model and calibration at slow and fast), `make crossings4`,
`make run-table`, `make logic` and `make flow`.

## Design

### Op-amp

Each op-amp is a two-stage Miller amplifier with an NMOS input pair, a PMOS mirror load, a nulling
resistor and its trim DAC on the first-stage load nodes (`cells/opamp.spice`). It is sized in the
excess-bias design space of Chen, Schlarmann and Geiger, "An Improved Design Formulation for Design and
Optimization of Operational Amplifiers" (`sizing/opamp_sizing.py`). Power, the current split theta and
the excess bias voltages are the inputs. Because the devices sit in moderate inversion, we define the
excess bias of each device as 2 ID/gm and take the current density for it from an ngspice sweep of the
kit's devices, so the method's gm, GB and pole-Q equations hold as written. Cc comes from the method's
equation (9) for a pole Q of 1/sqrt(2), evaluated for every configuration the op-amp meets in the filter
(each phase of each corner mode and the calibration unity-gain step) with the feedback factor and load
taken from the unit sets of `filter/coefficients.py`. The largest Cc is kept, and it is set by the
250 kHz mode's hold phase of OA2, where the 24-unit CB raises the feedback factor to about 0.91. The
unit tests reproduce the paper's worked example.

### Biquad

The low-pass has no direct input capacitors, so its transfer function is
H(z) = -K1 K5 z / ((1 + K6) z^2 + (K4 K5 - K6 - 2) z + 1), with K1 = cin/CA, K4 = cfb/CA,
K5 = ccp/CB and K6 = cdamp/CB. The DC gain is -cin/cfb. `filter/coefficients.py` solves K4 K5 = 0.1222
and K6 = 0.5593 for a maximally flat magnitude with its -3 dB point at 500.0 kHz, then searches whole
150 fF cap_cmim units near those values. The chosen set is cin = cfb = 2, CA = 11, ccp = 6, CB = 9 and
cdamp = 5 units, whose ideal corner is 499.1 kHz with 26.3 dB of rejection at 2.5 MHz. OA1 integrates
in phase 2 (clk low) and OA2 in phase 1, so vout is valid during phase 2.

### Corner modes

bw selects the corner at the 10 MHz clock. The corner of a switched-capacitor filter follows its
clock, so each mode also scales with fclk (`doc/corner_fclk.png`), and at a fixed clock the modes come
from capacitor banks. `filter/coefficients.py` solves each mode's poles for a maximally flat
magnitude with its -3 dB point at the mode's corner and searches whole-unit sets that share as many
units as possible. No count falls below the 500 kHz set's, so the 500 kHz path holds no bank switch
and the slower mode keeps the 500 kHz set's kT/C floor. The table holds the sets
that the search ranks first.

| bw | Corner | K4 K5, K6 | cin = cfb | CA | ccp | CB | cdamp | Ideal corner | Gain at a tenth of the corner |
|---|---|---|---|---|---|---|---|---|---|
| 00, 11 | 500 kHz | 0.1222, 0.5593 | 2 | 11 | 6 | 9 | 5 | 499.1 kHz | -0.0001 dB |
| 01 | 250 kHz | 0.0275, 0.2487 | 2 | 18 | 6 | 24 | 6 | 251.1 kHz | -0.0004 dB |
| 10 | 1 MHz | 0.5953, 1.4286 | 5 | 12 | 13 | 9 | 13 | 1000.3 kHz | -0.0011 dB |

The logic passes bw through two flip-flops while run is low and, on the edge where run rises, sets
three bank lines, which hold until the next enable. A change of bw while the filter runs changes
nothing.

| Bank line | High in | Units it adds |
|---|---|---|
| sel250 | 250 kHz | CA +6, CB +15 |
| selnot500 | 250 kHz and 1 MHz | CA +1, cdamp +1 |
| sel1m | 1 MHz | cin +3, cfb +3, ccp +7, cdamp +7 |

The bank lines are low while the filter calibrates, so calibration sees CA and CB of 11 and 9 units
in every mode and its decision gain does not change. The units of sel250 and selnot500 join their
branch through a static switch on each plate, which ties the plate to vref while the line is low. On
the driven side it is a transmission gate four times the branch switch's width, since it never
switches while the filter runs (`cells/banksw.spice`). On the virtual-ground side, where both of its
nodes sit at vref, it is an NMOS alone (`cells/bankvg.spice`), because a PMOS n-well there couples
supply ripple into n1 and n2 (doc/failures.rst). The 1 MHz groups are branches of their own, with four phase switches each, driven by the
phases gated with sel1m, and two small switches that hold both plates on vref while sel1m is low.
Each group's plate on the virtual-ground side only ever sees n1, n2, b1, b3 or vref, so every branch
stays stray-insensitive. Each gated phase passes the same two kit gates (NAND2 and inverter) and
drives four switches, so the advanced pair of the 1 MHz groups keeps its lead on the late one. That
lead was not measured on its own, and the rows of the 1 MHz mode judge it only through the response.

The 1 MHz groups first hung on the shared branch switches through static switches like the others.
The charge of 13 units of ccp and 13 of cdamp then had to pass the same switch on b3 within a
phase, and the corner came out 3.7% high at tt with 1.31 dB too little attenuation at 2.5 MHz
(doc/failures.rst). Copies of that run with ideal phase switches gave 1011.8 kHz, so the shared
switches' resistance was the larger part. With the groups on switches of their own the corner is
1020.6 kHz at tt. What remains comes from the base branches' switches, which the 500 kHz mode
shares, and from the op-amps' settling (see Corner modes under Verification).

### Fourth-order cascade

filter4 is a second top (`cells/filter4.spice`) built from the same leaf cells: two Fleischer-Laker
sections in cascade, four op-amps, one bias cell with four outputs of each kind (`bias4` in
`cells/bias.spice`), one clock generator and one search that trims the four op-amps in parallel. It
runs at 500 kHz only, so its sections carry no banks. Each section is the second order's core
without the banks, with its own unit set, and `filter/sections.py` types both section files out
from the sets in `filter/cascade.py`. The high-Q section samples the low-Q section's output at the
end of phase 2, and that output moves in phase 1 and holds in phase 2, so the cascade's transfer is
the product of the two sections' H(z).

`filter/cascade.py` solves the two sections together in z. On the unit circle each section's
|D|^2 is a quadratic in u = 1 - cos(wT), so the cascade's is a quartic, and the cascade is maximally
flat when its terms in u, u^2 and u^3 vanish. With the -3 dB point at 500.0 kHz this gives K4 K5 =
0.1306 and K6 = 0.7809 for the low-Q section (Q near 0.54 in the analog prototype) and 0.1105 and
0.2736 for the high-Q one (near 1.31), with 52.4 dB of rejection at 2.5 MHz and 0.68 dB of droop at
400 kHz. The low-Q section comes first, so the high-Q section's peaking meets a signal that is
already rolled off. Each section has cin = cfb, so each inverts at DC and the cascade passes DC at
+1. The search keeps the sets whose ideal corner lies within 0.5% of 500 kHz, whose gain at 50 kHz
lies within 0.05 dB, whose rejection at 2.5 MHz is at least 52 dB and whose op-amp outputs all stay
within vref +- 0.3 V for a full-scale input at any frequency, and ranks them by units.

| Section | K4 K5, K6 | cin = cfb | CA | ccp | CB | cdamp | Peak of its two outputs at full scale |
|---|---|---|---|---|---|---|---|
| low Q, first | 0.1306, 0.7809 | 2 | 13 | 11 | 13 | 10 | 0.227 V, 0.250 V |
| high Q, second | 0.1105, 0.2736 | 2 | 10 | 6 | 11 | 3 | 0.168 V, 0.252 V |

The pair's ideal corner is 500.48 kHz, with +0.004 dB at 50 kHz and 52.51 dB of rejection at
2.5 MHz. The two sets of 81 units that the search ranks first put the corner at 498.77 kHz, and the
op-amps' finite gain lowers every corner by about half a percent, so we took the 85-unit pair.
The model with the A0 that the model bench measures on the extracted op-amp (56.95 dB at vref at tt)
instead of ideal op-amps gives the high-Q section a Q 0.66% lower and the cascade a corner 0.55%
lower, with 0.14 dB more loss at 500 kHz and the same rejection (0.46 and 0.59% of corner at slow
and fast; the a0_* figures of the model4 bench in `make cascade`, with no settling or switch
charge in either case).

The calibration logic is the same module with its op-amp count as a parameter (`calib #(.N(4))`
in `rtl/calib4.sv`), so the sequence and its timing are unchanged and done rises at the same edge.
The bias cell's trim converter drives four mirror units on its gate node instead of two, which
takes its loop's phase margin from 69.4 to 64.8 degrees at fast.

### Clock generator

The clock generator makes two non-overlapping phases from clk, each as a late pair (p1 and p1b, p2
and p2b) and an advanced pair (p1a and p1ab, p2a and p2ab). Both pairs of a phase turn on together,
and the advanced pair turns off 1.2 to 1.8 ns earlier. The switches on the virtual-ground side of
each branch (b1 to n1 and to vref, b3 to n2 and to vref) run on the advanced phases, and the
signal-side switches on the late ones. Once the virtual-ground side is open, the channel charge that
the signal-side switch releases has no path onto CA or CB. The advanced switches only ever see vref
or a virtual ground, so their own charge does not depend on the signal.

The late pair of each phase comes from a NAND of the phase request and a copy of it delayed through
an rppd resistor and an NMOS gate capacitor. The advanced pair comes from the same NAND with its
second input tied high, followed by the same stages at half width, because it drives two switches
against four. The non-overlap delay still starts from p1 and p2, the last signals of each phase to
turn off.

The figures below are from `signoff sim signoff/filter.toml clockgen_check` at each corner and
`signoff sim crossings/filter.toml clockgen_check` at the five crossings, on the schematic with the
switch loads of the filter. The rows clock_advance and clock_nonoverlap are our own.

| Figure | tt | slow | fast | Crossings | Row |
|---|---|---|---|---|---|
| Advance of the four turn-off edges (ns) | 1.41 to 1.42 | 1.79 to 1.80 | 1.20 to 1.21 | 1.41 to 1.56 | 1 to 2 |
| Rise skew of late against advanced, largest (ns) | 0.016 | 0.017 | 0.015 | 0.021 | none |
| Non-overlap, both ways (ns) | 1.62 | 1.72 | 1.56 | 1.19 to 2.21 | 1 to 3 |
| Supply current with the 10 MHz clock (uA) | 11.2 | 9.5 | 14.1 | 9.5 to 14.4 | none |

One filter_tones run at tt with the advanced phases (`signoff sim signoff/filter.toml filter_tones
--corner tt --samples 0`, merged extraction, 16.8 minutes on one core) gave 25.58 dB of rejection,
a corner of 499.9 kHz, -0.027 dB of passband gain and 0.792 mW, against 25.55 dB, 503.1 kHz,
-0.042 dB and 0.790 mW before. The corner came down by 3.2 kHz to near the capacitor set's 499.1 kHz,
and the second harmonic of a -6 dBFS tone fell by 25 dB (see Linearity on the transistors). The
model still takes each phase as 48 ns of settling, although the integrating switch now opens up to
1.8 ns before the end of its phase.

### Calibration

The logic resets at once while en or ok is low, and leaves reset through two flip-flops, so a power-up
with en tied high calibrates too. It waits 30 cycles, then makes six decisions for both op-amps at once.
In each decision the trial bit is set, the op-amp is put in unity gain for 2 cycles (zero high) while its
sign buffer auto-zeroes, and then it runs open loop for 14 cycles with both inputs on vref. A rising
output keeps the bit. A final 2-cycle zero step discharges the integrating capacitors, and then run
rises and the filter starts.

### Model

`model/filter.py` is a behavioural model of the biquad in plain numpy. Each half period is one step
of charge conservation on the integrating node of the op-amp that integrates in that phase (OA1 on CA
with cin and cfb in phase 2, OA2 on CB with ccp and cdamp in phase 1). The virtual ground sits at
the op-amp's offset plus its noise minus g(v), where g(v) is the integral of dv/A0(v) from vref, so the
output-dependent gain of the A0 sweep bends the transfer and makes the harmonics. The output moves
from where it stood toward that solution with the time constant 1/(2 pi ugf) of its loop, at most at
the slew rate, and the holding op-amp settles the same way in its own loop. With ideal op-amps the
model gives exactly H(z) of the coefficient script, and with a constant A0 it gives the closed form
of the finite-gain biquad (`tests/test_model.py`).

Each branch moves C (v + q(v)) onto its integrating node where an ideal one moves C v, with q(v) a
cubic in the level v that the branch samples, measured at the corner on its switches. The model adds
it in the step in which the branch's switches open: cin on vin and cfb on vout in phase 2, ccp on
the v1 it sampled when that charge reaches CB in phase 1, and cdamp on the output it follows in
phase 1, where it enters the charge balance that sets that output. With every coefficient at zero
the model gives the same samples as without switch charge.

Noise is folded into the band from the model's own impulse responses. Each branch leaves a charge of
variance 2kTC a period on its integrating node, and each op-amp's input noise at 100 kHz is sampled
in each phase with the noise bandwidth pi/2 ugf of its loop. The op-amp figure uses the 100 kHz
density over the whole bandwidth and beta as ugf/GB, so it is an estimate on the high side. The SFDR
tone takes the odd number of cycles nearest 100 kHz in a record long enough that the mean in-band
bin of noise lies 90 dB under the tone (65,536 samples at tt and slow, 131,072 at fast). The spurs are read
from the same record without noise, and the floor from it with every noise source on. The
calibration search of `rtl/calib.sv` is `model.calibrate`, which leaves a residual between zero and
one trim step, widened by the decision error.

The model bench (`model/bench.py`, bench `model` in `signoff/filter.toml`) makes all its parameters
at the corner it runs at, through the header and netlists that signoff hands it, with the op-amp as
its merged extraction: A0 against output voltage from an inverting stage that keeps both inputs on
vref (`model/a0_sweep.sp`), the loop unity-gain frequency of each configuration from
`benches/opamp_pm.sp` as it is, GB at 5 MHz and the slew rate from the same circuit with a 0.4 V
step on each probe source, the input noise from `benches/opamp_noise.sp`, the trim step from
`benches/opamp_trim.sp` and the switch charge from `model/branch_charge.sp`. It then runs the filter
core on transistors at the same corner, with the bias cell and the clock generator, the trim codes at
mid-scale and no logic (`benches/core.spice`), with four tones of 30 mV (100, 400, 500 and 600 kHz)
on a 10 us record from 4.048 us (`model/tones.sp`), and takes both corners with the same 4-tone
method against the 100 kHz gain. corner_error_pct is the magnitude of their difference over the
transistors' corner. Its ngspice runs follow one another, so the bench holds one core. The
transistors' SFDR that the model is held against comes from the bench filter_sfdr (see Linearity on
the transistors), and the goal model_sfdr_agreement pairs the two corner by corner.

`model/branch_charge.sp` drives a 2-unit copy of the input branch (whose circuit cfb and cdamp repeat
on vout) and of the coupling branch through their own switches, on the clock generator's late and
advanced phases, each into 11 units held at virtual ground by an op-amp. The level steps over
vref +- 0.25 V in nine 300 ns blocks, and each block shorts the integrators and then takes two
transfers. The charge of a transfer is read across the integrating capacitor, referred to the
virtual ground at the end of the transfer, and fitted with a cubic. The voltage across each
integrator also creeps by about 0.04% of itself a period at every corner, which belongs to the
integrator, so its mean over each transfer is fitted alongside. In either kind of branch the
signal-side switch opens onto a floating plate that is then reset to vref, so what follows the level
comes from the capacitor and scales with it. The deck runs at reltol 1e-5, because at 1e-4 the
charge error scattered by 25 uV rms, as much as its square term moves over the levels. At tt, q1
and q2 at 1e-5 agree with a run at 1e-6 within 1%.

| Corner | Branch | q0 (mV) | q1 (1e-3) | q2 (1e-3/V) | q3 (1e-3/V^2) | fit rms (uV) |
|---|---|---|---|---|---|---|
| tt | transfer | -0.719 | 0.99 | 0.71 | -8.8 | 11.8 |
| tt | sampling | 1.128 | 1.01 | 0.68 | -9.0 | 8.2 |
| slow | transfer | -0.153 | 0.62 | -0.47 | -0.3 | 7.9 |
| slow | sampling | 0.131 | 0.62 | -0.53 | -0.3 | 11.9 |
| fast | transfer | -1.163 | 0.92 | 1.84 | -6.5 | 15.9 |
| fast | sampling | 2.596 | 0.93 | 1.79 | -6.5 | 10.7 |

The table is from `model/branch_charge.sp` at each corner, run through the header and netlist that
`signoff sim` hands a command bench (the transfer branch is cin, cfb and cdamp in the model, the
sampling branch ccp). At tt the charge takes the model's SFDR from 85.8 to 77.8 dB (h2 from -85.8 to
-77.8 dBc, h3 from -96.9 to -89.4 dBc) and its corner from 497.6 to 498.1 kHz (`python3
model/filter.py` on the tt parameter file with and without the coefficients).

### Layout

One op-amp is drawn by `layout/opamp.tcl`, a Magic script that places the kit's own device generators
(sg13g2::sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim) and wires them. `make layout` writes
`build/gds/opamp.gds` and stops on any message of the kit's check procedures. The picture below is
`doc/opamp_layout.png` (`make layout-png`). The cell is 135 by 188 um.

| Block | How it is drawn |
|---|---|
| Input pair | cross-coupled quad, M1a M2a over M2b M1b, seven 5/1 um fingers a half, a dummy finger at each row end with every terminal on vss, one substrate tie between the rows |
| Mirror load | one row of 24 fingers on one gate, drains alternating between nd and n1 one diffusion at a time |
| Second stage | one row of 23 fingers of 5/0.35 um in the same well as the load |
| Tail, bias diode, sink | one row of thirty 5/2.8 um fingers on ibias; the diode is the first finger, tail and sink drains are interleaved (10 and 19 fingers) |
| Trim DAC | 33 rows of four 1/20 um fingers on one gate, in three blocks between substrate ties; 18 rows form the reference diode, the 8 MSB rows, 4 bit-4 rows and 2 bit-3 rows sit symmetric about the centre row, which holds bit 2; bit 1, bit 0 and the half unit sit in three short rows above, with five shorted spare fingers |
| Switches and inverters | single 0.13 um fingers in one row, the inverter PMOS in their own well |
| Rz, Cc | one rppd; four 19.2 um cap_cmim units with their Metal5 bottom plates abutted on out and their TopMetal1 plates joined on nz |

Source and drain diffusions reach Metal3 tracks through Via2 on the generator's Metal2 strips, or
through Metal1 stubs on the small devices, and every gate through a Metal1 stub off its gate strap.
Each track runs right to its net's Metal4 trunk in one channel, with nd and n1 kept apart there.
Every port is labelled on its trunk. No line is wider than the wide-spacing limits except the
capacitor plates.

![op-amp layout](doc/opamp_layout.png)

## Verification

### Linearity on the transistors

filter_sfdr runs the filter core with the trim codes at mid-scale and no logic (`benches/core.spice`)
from power-up with one 100 kHz tone at -6 dBFS (0.125 V peak), at reltol 1e-4 and trtol 1, and
samples 100 points late in phase 2 from 6.048 us, twelve time constants of the slowest pole after
the bias has started, so the tone falls on bin 1 and its harmonics on bins of their own
(`measure/sfdr.py`). The row sfdr_transistors (at least 60 dB) is our own, and so is the goal
model_sfdr_agreement, which holds the model's SFDR within 6 dB of these figures corner by corner.
These figures come from the core with mid-scale trim on nominal devices. Until this revision the same
tone ran through the whole filter after calibration, with a 200-sample record from 19.048 us. That
run is kept as the reference `sfdr_ref` (reference/filter.toml), and the core agrees with it within
0.5 dB at every corner (see Cost of proof).

Before the advanced phases every branch switch opened on the same edge, and the signal-side switch's
channel charge reached the integrating capacitor. The table holds the whole-filter SFDR run of that
time (the deck now kept as sfdr_ref) at tt before and after (`signoff sim`, merged extraction), and
filter_tones at tt before and after (the run before is the release run, the run after is one
`signoff sim` of filter_tones on the advanced phases with Rz still at 2.4 um).

| Figure at tt | Before | After | Capacitor set, ideal op-amps |
|---|---|---|---|
| Second harmonic (dBc) | -55.3 | -80.5 | |
| Third harmonic (dBc) | -75.0 | -96.5 | |
| SFDR (dB) | 55.3 | 80.5 | |
| -3 dB corner, seven tones (kHz) | 503.1 | 499.9 | 499.1 |

The second harmonic fell by 25 dB, and the corner moved from 0.8% to 0.17% above the capacitor set's
ideal. The SFDR run after the change also has Rz at 3.6 um. Before the change the same bench gave
72.3 and 54.7 dB at slow and fast (-72.3 and -54.7 dBc of second harmonic).

At tt the bench at reltol 1e-4 gave 55.32 dB before the change and 55.33 dB in the same deck at
reltol 1e-5. The second harmonic agreed within 0.01 dB, and the third harmonic read -75.0 against
-72.8 dBc, 2.2 dB apart, where the window is 1 dB. After the change the same pair of runs gives
80.47 against 80.78 dB of SFDR, -80.47 against -80.78 dBc of second harmonic and -96.54 against
-95.66 dBc of third, each within 1 dB. The run at 1e-5 took about 62 minutes of one core with
other jobs on the machine, and the one at 1e-4 about 30 minutes of wall time.


### Corner modes

filter_bw10 and filter_bw01 run the bias cell, the clock generator and the filter core with the trim
codes at mid-scale and no logic, with the bank lines tied high for the mode as run is, at trtol 3.
The 1 MHz bench puts 30 mV tones at 100 kHz, 0.9, 1 and 1.1 MHz and 2.5 MHz and samples 100 points
from 3.048 us, nine time constants of its slowest pole (0.23 us) after the bias has started. The
250 kHz bench puts them at 50, 200, 250, 300 and 650 kHz and samples 200 points from 7.248 us, seven
time constants of 0.9 us after the bias has started. Every tone falls on a bin of its record. The
corner comes from the three tones around it, the passband gain is read at a tenth of the 1 MHz
corner and at a fifth of the 250 kHz one (ideal -0.007 dB), and the stopband figure is the gain at
2.5 MHz or 650 kHz against the passband tone, less the ideal of the mode's capacitor set
(`measure/tones.py --mode`). The rows are our own. CI runs them at tt, and `make modes` runs the
same benches at slow and fast (`modes/filter.toml`), because the modes' share of the CI budget holds
one run a mode. `make crossings` runs them at the five crossings.

| Corner | 1 MHz: corner (kHz) | gain at 100 kHz (dB) | 2.5 MHz against ideal (dB) | 250 kHz: corner (kHz) | gain at 50 kHz (dB) | 650 kHz against ideal (dB) |
|---|---|---|---|---|---|---|
| tt (CI) | 1020.6 | -0.056 | 0.77 | 250.83 | -0.037 | 0.07 |
| slow (make modes) | 1037.8 | -0.027 | 1.29 | 250.67 | -0.048 | 0.19 |
| fast (make modes) | 1014.0 | -0.049 | 0.55 | 250.90 | -0.040 | 0.06 |
| ss, bcs, -40 C | 1023.9 | -0.027 | 1.01 | 250.48 | -0.035 | 0.11 |
| ss, bcs, 85 C | 1020.6 | -0.047 | 0.89 | 250.23 | -0.043 | 0.07 |
| ff, wcs, -40 C | 1020.2 | -0.051 | 0.71 | 251.23 | -0.034 | 0.08 |
| ff, wcs, 85 C | 1020.5 | -0.050 | 0.81 | 250.80 | -0.042 | 0.08 |
| ff, wcs, 85 C, 1.14 V | 1022.4 | -0.056 | 0.90 | 250.48 | -0.047 | 0.08 |

The crossing rows ran on fd2f859, before the static bank switches on the virtual-ground side became
NMOS only, which moved the tt figures by at most 0.2 kHz and 0.01 dB. Nominal corners are 1000.3
and 251.1 kHz for the two sets with ideal op-amps. ok never fell after
its first rise in any of these runs. The 1 MHz mode lies 1.4 to 3.7% above its nominal corner with
less attenuation at 2.5 MHz than its set gives. At a clock ratio of 10, each phase leaves the base
branches' switches and OA2, whose feedback factor in phase 1 is 0.26, too little time to settle,
and the error grows where both are slow. At slow the gain at 2.5 MHz lies 1.29 dB above the set's
ideal, and at ss, bcs, -40 C 1.01 dB, over the 1 dB that we hold it to. That item is on the
pending list with three recorded attempts (doc/failures.rst). The 250 kHz mode lies within 0.4% of
its set at every corner and crossing.

One filter_enable_bw10 run at tt keeps the whole filter with the logic in the 1 MHz mode (bw1
high). Its rows hold the 10 to 90% rise of the output step after done, which tells the modes apart
(ideal 0.35, 0.69 and 1.36 us in the 1 MHz, 500 kHz and 250 kHz modes), and the bank lines read at
the bank ports, so a bw that the logic ignored or swapped fails there as well as in the logic
bench. In the CI run it rose in 0.37 us, with the bank lines at 0 while the filter calibrated
and at sel1m and selnot500 once it ran, and it settled with offsets of 0.29 and 0.29 mV after calibration
(nominal devices, trim codes 32 and 32).

The model takes each mode's capacitor set from the netlist (`python3 model/filter.py PARAMS --mode
1m`). With the op-amp parameters that the model bench measured at tt in the CI run it gives
250.72 kHz in the 250 kHz mode, 0.04% from the transistors' 250.83 kHz, and 997.1 kHz in the 1 MHz
mode, 2.3% under their 1020.6 kHz (params.json of that run's model bench).
The model settles each phase with one time constant of its loop's measured bandwidth and leaves out
the switches' resistance, so it does not show the 1 MHz mode's settling error.

Phase margin of the worst loop, extracted op-amp, nominal devices (`signoff sim signoff/filter.toml
opamp_pm` and `signoff sim crossings/filter.toml opamp_pm`, whose row phase_margin_modes runs bw 1
and 2 through its `at` key). The first figure is the worst of all seven loops, which is OA2's
calibration step (loop 6, at ff, wcs, 85 C the trim reference loop), the same in every mode because
the banks are out while the filter calibrates. The others are the worst of the four running-phase loops of each mode, each time OA2's
hold phase (loop 5).

| Corner | All loops | 500 kHz | 250 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 69.3 | 77.6 | 72.2 | 74.8 |
| slow | 70.7 | 79.0 | 73.1 | 76.7 |
| fast | 67.3 | 76.1 | 70.1 | 73.2 |
| ss, bcs, -40 C | 63.1 | 74.0 | 66.3 | 71.9 |
| ss, bcs, 85 C | 63.6 | 74.8 | 67.8 | 72.5 |
| ff, wcs, -40 C | 75.1 | 80.7 | 76.1 | 77.4 |
| ff, wcs, 85 C | 75.6 | 81.5 | 76.8 | 78.4 |
| ff, wcs, 85 C, 1.14 V | 74.1 | 80.7 | 75.6 | 77.8 |

Over 10 mismatch samples at ss, bcs, -40 C, the worst crossing of every mode (`--at bw=N --samples
10`), the worst loop keeps 61.70 degrees in every mode, and the running phases keep 73.2, 65.6 and
71.1 degrees in the 500 kHz, 250 kHz and 1 MHz modes. The 250 kHz mode's hold phase is the weakest
running loop, because its 24-unit CB raises OA2's feedback factor there to about 0.91, and not the
1 MHz mode's as the plan expected. The off bank switches cost the 500 kHz mode about 1 degree in
OA2's calibration step (70.3 to 69.3 at tt). Cc and Rz are unchanged.

### Phase margin headroom

With the drawn op-amp extracted, OA2's calibration step (unity gain, 1 pF load) kept 55.4 degrees at
ss transistors with bcs passives and -40 C, and 54.9 in one of 10 mismatch samples there. Rz is now
3.6 um of rppd (about 2.5/gm5) in `cells/opamp.spice` and `layout/opamp.tcl`, so its left
half-plane zero sits near 130 MHz, above every loop's crossover of 33 to 57 MHz. Cc stays at 2.2 pF,
so GB and the slew rate are unchanged. DRC, LVS and the extraction pass (`signoff run
signoff/opamp.toml`). Worst of the seven loops of opamp_pm, extracted op-amp, nominal devices
(`signoff sim crossings/filter.toml opamp_pm --corner NAME`):

| Corner | tt | slow | fast | ss, bcs, -40 C | ss, bcs, 85 C | ff, wcs, -40 C | ff, wcs, 85 C | ff, wcs, 85 C, 1.14 V |
|---|---|---|---|---|---|---|---|---|
| Rz 2.4 um (deg) | 60.6 | 62.0 | 59.0 | 55.4 | 56.1 | 65.3 | 66.2 | 64.9 |
| Rz 3.6 um (deg) | 70.3 | 71.7 | 68.3 | 64.1 | 64.7 | 76.0 | 75.6 | 75.0 |

Over 10 mismatch samples at ss, bcs, -40 C (`--samples 10`) the worst loop keeps 61.7 degrees. The
limit is 55 degrees, and 58 on nominal devices was the aim. Both planted circuit faults still fail
phase_margin at fast: a strap across Rz gives 33.4 degrees and Cc at half area 43.1 (36.7 with the
shorter Rz).

With vref at 0.55 V, where the trim reach is smallest, the crossings configuration now runs
opamp_trim and opamp_offset at tt, slow and fast (corners tt_vref055, slow_vref055 and fast_vref055):

| Figure, vref 0.55 V | tt | slow | fast |
|---|---|---|---|
| Trim reach from mid code, weaker side (mV) | 4.33 | 4.51 | 4.28 |
| Offset sigma before trim, 30 samples (mV) | 0.70 | 0.66 | 0.75 |
| Coverage, reach over five sigma | 1.24 | 1.36 | 1.14 |

### Supply rejection

filter_psrr runs the bias cell, the clock generator and the filter core from power-up with 10 mV of
100 kHz ripple on the supply and the input at vref, with the trim codes at mid-scale and no
calibration (which would only move the offsets), and reads the ripple from 100 samples late in
phase 2 from 4.048 us (`measure/ripple.py`). The row supply_rejection is our own and only printed.
In the CI run it gave 237, 204 and 312 uV at the output, or 32.5, 33.8 and 30.1 dB, at tt, slow and
fast, within 0.8 dB of the whole filter after calibration at reltol 1e-4 (see Cost of proof). The
bench also counts the falls of the supply monitor's ok after its first rise, which the row
ok_falls_psrr holds at zero, because on the core ok drives nothing and a monitor that dropped under
the ripple would otherwise pass unseen.

To find the path, the ripple was put on one block at a time at tt (copies of the bench with the
other blocks on a clean supply, clock generator without advanced phases, op-amps as the merged
extraction and every other block as its schematic, `signoff sim` of each copy):

| Ripple on | Output ripple (uV) | Rejection (dB) |
|---|---|---|
| every block | 230 | 32.8 |
| filter core (op-amps, switches, sign buffers) | 231 | 32.7 |
| op-amps and sign buffers alone | 153 | 36.3 |
| n-wells of the switches alone | 73 | 42.7 |
| clock generator | 70 | 43.2 |
| bias cell and trim reference | 13 | 57.7 |

The op-amps set it. The PMOS second stage and Cc tie the output to the supply above the dominant
pole, as in any Miller op-amp with a PMOS output device, and the switches' n-wells on vdd couple the
ripple into both virtual grounds. Neither has a small fix, so raising the figure (a cascode
compensation, or the switches' wells on a quiet supply) is the next step.

### Cost of proof

A whole-filter transient is the costly unit of proof, and only the rows that say "after
calibration" need the logic. filter_tones (function, corner, gain and power) and filter_enable
(offset and settling) therefore keep the whole filter with the co-simulated logic, and the others
run the bias cell, the clock generator and the filter core with the trim codes at mid-scale, the
calibration switches open and no logic (`benches/core.spice`). The logic's XSPICE devices make
ngspice cut trtol from 7 to 1 for the whole circuit, so the logic benches set `xtrtol` in their
control block, and the core benches, which hold no XSPICE device, set `trtol` as an option. Every
record on the core starts at least seven time constants of the slowest pole (0.45 us) after the bias
has started at the end of the 0.5 us supply ramp, and is as long as its figure needs: 100 samples, in
which a 100 kHz tone or ripple is bin 1 and the four tones of the model bench are bins 1, 4, 5 and 6.

| Bench | Circuit | Tolerances | Run | Record |
|---|---|---|---|---|
| filter_tones | whole filter with the logic | reltol 1e-3, xtrtol 5, 10 ns step ceiling | 38.1 us | 200 samples from 18.048 us |
| filter_enable | whole filter with the logic, two mismatch samples | reltol 1e-3, xtrtol 5, 10 ns step ceiling | 22.1 us | phase ends, offsets over the last 3 us |
| model, four tones | core, trim at mid-scale | reltol 1e-3, trtol 3, 10 ns step ceiling | 14 us | 100 samples from 4.048 us |
| filter_sfdr | core, trim at mid-scale | reltol 1e-4, trtol 1, 10 ns step ceiling | 16 us | 100 samples from 6.048 us |
| filter_psrr | core, trim at mid-scale | reltol 1e-3, trtol 3, 10 ns step ceiling | 14 us | 100 samples from 4.048 us |
| filter_bw10 | core, trim at mid-scale, 1 MHz mode | reltol 1e-3, trtol 3, 10 ns step ceiling | 13.1 us | 100 samples from 3.048 us |
| filter_bw01 | core, trim at mid-scale, 250 kHz mode | reltol 1e-3, trtol 3, 10 ns step ceiling | 27.2 us | 200 samples from 7.248 us |
| filter_enable_bw10 | whole filter with the logic, 1 MHz mode, nominal devices | reltol 1e-3, xtrtol 5, 10 ns step ceiling | 18.1 us | phase ends after done, offsets over the last 3 us |
| filter4_tones | filter4's core, trim at mid-scale | reltol 1e-3, trtol 3, 10 ns step ceiling | 28.1 us | 200 samples from 8.048 us |
| filter4_enable | whole of filter4 with the logic, two mismatch samples | reltol 1e-3, xtrtol 5, 10 ns step ceiling | 24.1 us | phase ends, offsets over the last 3 us, power from 19 to 24 us |
| filter4_sfdr (make cascade) | filter4's core, trim at mid-scale | reltol 1e-4, trtol 1, 10 ns step ceiling | 20 us | 100 samples from 10.048 us |

Each setting was held at tt, slow and fast against the whole filter with the logic at reltol 1e-4,
trtol 1 and a 2 ns step ceiling over the long record, the decks of `reference/filter.toml` (`make
reference`, about six core-hours, outside CI). The windows are a tenth of each row's own window where
it has one (0.5% of corner, 0.03 dB of gain, 0.3 dB of rejection, 0.2 us of settling, 0.3 points of
the model's corner error) and 0.05 mV of offset, 1% of power and 1 dB of SFDR or supply rejection.
The SFDR is also held within 1 dB of the same core deck at reltol 1e-5. A logic bench must find
exactly the reference's trim codes and done time.

filter4's benches take the second order's settings unchanged and have not been held against a
reference (filter4-references on the pending list). Their records start later, because the high-Q
section's pole has a time constant of 0.83 us against the second order's 0.45 us: the tone record
about nine of them after the bias has started and the SFDR record about eleven.

The corner modes' benches are held against the same core decks at reltol 1e-4 and trtol 1
(bw10_ref and bw01_ref), not against the whole filter with the logic, whose calibration before a
20 us record would have taken hours a run. Their windows are a tenth of each row's: 0.5% of corner,
0.03 dB of passband gain and 0.2 dB of the stopband figure. The 1 MHz bench was held at tt, slow and
fast, and the 250 kHz bench at tt only. At slow the 1 MHz bench reads its stopband figure 0.19 dB
above the reference, just inside the window, so the reference's 1.10 dB is the better figure of the
item on the pending list. These pairs ran on fd2f859, before the static bank switches on the
virtual-ground side became NMOS only; the CI run of 4edea4e gives 1020.6 kHz, -0.056 dB and 0.77 dB
for the 1 MHz bench and 250.83 kHz, -0.037 dB and 0.07 dB for the 250 kHz bench at tt.

The figures of the CI settings come from `signoff sim` of each bench at each corner, on the merged
extraction. The model bench ran as committed, and filter_tones, filter_enable, filter_sfdr and
filter_psrr ran as copies with the same circuit and settings (filter_sfdr to 18 us, with its record
unchanged). The CI run named below gave the same figures. The whole filter's SFDR at reltol 1e-4 is
the model bench's one-tone run in the CI run of a0d622e, whose deck is kept as sfdr_ref. The other
references ran with `signoff sim reference/filter.toml`, and the core at reltol 1e-5 with trtol 7.
Offsets are the magnitudes that offset_trimmed judges, OA1/OA2.

| Bench | Corner | CI setting | Reference | Difference | Trim codes and done time against the reference | Within the windows |
|---|---|---|---|---|---|---|
| filter_tones | tt | 499.79 kHz, -0.0274 dB, 25.577 dB, 0.7914 mW | 499.94 kHz, -0.0269 dB, 25.589 dB, 0.7917 mW | 0.03%, 0.0005 dB, 0.012 dB, 0.04% | same (32, 32, 14.752 us) | yes |
| filter_tones | slow | 501.45 kHz, -0.0263 dB, 24.919 dB, 0.4883 mW | 501.81 kHz, -0.0204 dB, 25.157 dB, 0.4886 mW | 0.07%, 0.0059 dB, 0.238 dB, 0.07% | same (29, 29, 14.852 us) | yes |
| filter_tones | fast | 498.74 kHz, -0.0241 dB, 25.765 dB, 1.1990 mW | 499.23 kHz, -0.0290 dB, 25.758 dB, 1.1991 mW | 0.10%, 0.0049 dB, 0.007 dB, 0.01% | same (36, 36, 14.652 us) | yes |
| filter_enable, samples 1 and 2 | tt | 0.1901/0.2991 mV, 15.448 us, 0.1987/0.2911 mV, 15.348 us | 0.1839/0.2921 mV, 15.448 us, 0.1933/0.2850 mV, 15.348 us | 0.0070 mV, 0.0 us | same (28, 34; 29, 34; 14.052 us) | yes |
| filter_enable, samples 1 and 2 | slow | 0.2608/0.2179 mV, 15.248 us, 0.2336/0.1604 mV, 15.248 us | 0.2394/0.2130 mV, 15.248 us, 0.2155/0.1586 mV, 15.248 us | 0.0214 mV, 0.0 us | same (25, 32; 27, 32; 14.052 us) | yes |
| filter_enable, samples 1 and 2 | fast | 0.1490/0.1670 mV, 15.248 us, 0.1429/0.2119 mV, 15.248 us | 0.1502/0.1692 mV, 15.248 us, 0.1439/0.2136 mV, 15.248 us | 0.0022 mV, 0.0 us | same (32, 38; 32, 38; 13.951 us) | yes |
| model, four tones | tt | 499.88 kHz, error 0.367% | 500.33 kHz, error 0.455% | 0.089 points | | yes |
| model, four tones | slow | 501.91 kHz, error 0.741% | 502.28 kHz, error 0.812% | 0.072 points | | yes |
| model, four tones | fast | 499.41 kHz, error 0.312% | 499.62 kHz, error 0.354% | 0.043 points | | yes |
| filter_sfdr | tt | 80.97 dB | 80.47 dB whole filter; 80.64 dB core at 1e-5 | 0.50 dB; 0.32 dB | | yes |
| filter_sfdr | slow | 80.54 dB | 80.54 dB whole filter; 80.81 dB core at 1e-5 | 0.00 dB; 0.28 dB | | yes |
| filter_sfdr | fast | 89.70 dB | 89.91 dB whole filter; 89.40 dB core at 1e-5 | 0.22 dB; 0.30 dB | | yes |
| filter_psrr | tt | 32.49 dB | 32.16 dB | 0.33 dB | | yes |
| filter_psrr | slow | 33.81 dB | 33.60 dB | 0.21 dB | | yes |
| filter_psrr | fast | 30.11 dB | 30.91 dB | 0.80 dB | | yes |
| filter_bw10 | tt | 1020.8 kHz, -0.054 dB, 0.78 dB | 1020.7 kHz, -0.047 dB, 0.74 dB | 0.01%, 0.007 dB, 0.045 dB | | yes |
| filter_bw10 | slow | 1037.5 kHz, -0.024 dB, 1.29 dB | 1033.9 kHz, -0.017 dB, 1.10 dB | 0.35%, 0.007 dB, 0.19 dB | | yes |
| filter_bw10 | fast | 1013.9 kHz, -0.045 dB, 0.57 dB | 1014.5 kHz, -0.044 dB, 0.57 dB | 0.06%, 0.001 dB, 0.002 dB | | yes |
| filter_bw01 | tt | 250.79 kHz, -0.036 dB, 0.07 dB | 250.80 kHz, -0.036 dB, 0.08 dB | 0.004%, 0.000 dB, 0.008 dB | | yes |

The settings were chosen from these runs, each at tt, slow and fast against the same references:

| Setting | What it gave | Taken |
|---|---|---|
| filter_tones and filter_enable at xtrtol 3, 10 ns ceiling | inside every window, with the same trim codes and done times (largest: 0.20 dB of rejection and 0.020 mV of offset at slow); 57,079 and about 25,000 accepted timepoints at tt | no, xtrtol 5 holds too |
| filter_tones and filter_enable at xtrtol 5, 10 ns ceiling | as the table; 43,300 and about 19,800 accepted timepoints at tt | yes |
| filter_sfdr at trtol 7 (reltol 1e-4) | 77.8, 76.2 and 88.8 dB, 2.7 and 4.4 dB under the whole filter at tt and slow | no |
| filter_sfdr at trtol 3 | 79.8, 79.2 and 89.3 dB, 1.3 dB under the whole filter at slow | no |
| filter_sfdr at trtol 2 | 80.2 and 88.4 dB at tt and fast, 1.5 dB under the whole filter at fast (slow not finished) | no |
| filter_sfdr at trtol 1 | as the table; 125,578 accepted timepoints at fast over 18 us | yes |
| filter_psrr at trtol 3, 16 us, record from 6.048 us | 32.35, 33.55 and 30.12 dB, within 0.8 dB | no, the shorter run holds too |
| filter_psrr at trtol 3, 14 us, record from 4.048 us | as the table | yes |
| filter_psrr at trtol 7, 16 us | 31.73, 33.60 and 27.96 dB, 2.95 dB under the reference at fast | no |
| filter_enable at xtrtol 7 and 20.1 us | one sample at fast settled at 17.75 us against 15.25 us | no |

At trtol 7 a record from 5.048 us read within 0.7 dB of one from 6.048 us, and at trtol 1 one from
8.048 us within 0.07 dB, so the SFDR moved with the tolerance and not with the record's start.

The run table of this revision comes from the `.ci/run` named below, on a fresh clone with an empty
HOME on the machine (8 cores), timed with `/usr/bin/time -v`, with nothing else running. In the
earlier run of 4edea4e one short job of ours (opamp_pm AC runs of 10 mismatch samples, one core)
was still running for its first few minutes.

<!-- run table: written by doc/runtable.py -->
Written by `doc/runtable.py` from the run folders of the .ci/run of 3559987. Timepoints a cycle are counted
over the last 5 us of each run, where the filter is running; accepted timepoints are
ngspice's own count (`rusage`), or the rows of the waveform where a deck printed none (marked *).

| Configuration, bench | Runs | Accepted timepoints | Timepoints a cycle once running |
|---|---|---|---|
| filter, filter_bw01 | 1 | 57,543 | 213 |
| filter, filter_bw10 | 1 | 31,713 | 248 |
| filter, filter_enable | 6 | 118,722 | 151 to 169 |
| filter, filter_enable_bw10 | 1 | 14,735 | 170 |
| filter, filter_psrr | 3 | 86,379 | 202 to 215 |
| filter, filter_sfdr | 3 | 343,318 | 707 to 742 |
| filter, filter_tones | 3 | 129,396 | 152 to 157 |
| filter, model tones | 3 | 86,798 | 202 to 216 |
| filter4, filter4_enable | 2 | 46,019 | 159 to 163 |
| filter4, filter4_tones | 3 | 172,751 | 198 to 211 |
| Whole-filter runs in all | 26 | 1,087,374 | |

CPU time of the whole `.ci/run` (user plus system): 358.6 core-minutes. Wall time: 62.4 minutes.
<!-- end of run table -->

The same script on the run folders of the `.ci/run` of a0d622e, before the split and timed the same
way, gave this table (copied here from its output; no deck printed rusage then, so every count is
the rows of a waveform):

| Configuration, bench | Runs | Accepted timepoints | Timepoints a cycle once running |
|---|---|---|---|
| filter, filter_enable | 6 | 261,647 * | 343 to 353 |
| filter, filter_psrr | 3 | 123,531 * | 153 to 166 |
| filter, filter_tones | 3 | 288,554 * | 339 to 345 |
| filter, model sfdr | 3 | 620,081 * | 729 to 765 |
| filter, model tones | 3 | 184,564 * | 339 to 345 |
| Whole-filter runs in all | 18 | 1,478,377 | |

| `.ci/run` on a fresh clone, nothing else running | CPU, user plus system (core-minutes) | Wall time on 8 cores (minutes) |
|---|---|---|
| a0d622e, before the split | 307.4 | 52.6 |
| 99c4ad8, the split | 196.2 | 30.5 |
| fd2f859, corner modes with transmission gates on the virtual-ground side | 288.3 | 42.1 |
| 4edea4e, the corner modes with NMOS bank switches on the virtual-ground side | 252.8 | 39.5 |
| 5526b34, with filter4 | 422.0 | 77.6 |
| 3559987, this revision (5526b34 with documents changed) | 358.6 | 62.4 |
| 2533934 (3559987 with documents changed; the same timepoints) | 368.3 | 61.3 |
| e334b7a (2533934 with time-outs changed; the same timepoints) | 395.7 | 69.2 |
| 8ed6f06 (e334b7a with time-outs raised again; the same timepoints) | 378.8 | 65.7 |
| budget | 120, 145 with the corner modes and 180 with filter4 | 25 |

Since run times differ by more than 2.6 times between machines of this kind (a `.ci/run` of 39aec09
on a slower one, doc/failures.rst), the budget is now a count of timepoints, which repeats on any
machine: at most 550,000 accepted in all the transient runs of one `.ci/run`, at most 50,000 in one
run, and no run rejecting more than a quarter as many as it accepts. The runs above hold 1,087,374;
seven runs hold more than 50,000 (filter_sfdr, filter4_tones, filter_bw01) and every run rejects 26
to 41%. The ci-budget item on the pending list records the gap. Each whole-filter bench's time-out
is at least four times its longest run measured (doc/failures.rst, Benches).

The runs of 5526b34 and 3559987, of the same circuit and benches, gave the same figures and the same
timepoints, and their CPU times differ by 15%, so one run's time is a rough measure on this machine.
filter4 costs far more than its share of 35 core-minutes. Its five whole-filter runs (filter4_tones
at three corners and filter4_enable with two samples at tt) took 119 core-minutes of analysis
(86 and 33), since each run of two sections solves 2309 to 2746 equations and the tone run needs a
28.1 us transient for its 20 us record. Its short benches (opamp_pm4 with 13 loops at three
corners, the noise and clock benches, the four-op-amp logic, its flow and the planted fault) and
the unit tests that came with it add most of the rest of the 169 core-minutes by which this run
exceeds the one of 4edea4e (5526b34). signoff runs the configurations one after another, so filter4's
configuration adds 22 to 30 minutes of wall time (1306 and 1783 s of its spec check in the two
runs), set by its tone runs, to the 37 to 43 of the second order's (2208 and 2583 s). On 2 cores the run would take about 180 to 211 minutes (half the core-minutes of either run) plus the build, the flow and the
last long run, far over CI's 120. The ci-budget item on the pending list records this. The next
steps are filter4_tones at tt alone in CI with slow and fast in `make cascade`, and the slow and
fast runs of filter_sfdr and filter_psrr in a make target; both move rows out of CI and need a
decision of their own.

The corner modes cost more than their share of 25 core-minutes. Their own benches (filter_bw10 and
filter_bw01 at tt, filter_enable_bw10 and six more opamp_pm runs) take about 30 core-minutes, and
the bank devices make every other whole-filter and core run about 30% slower with the same
timepoints: filter_sfdr at tt solves 1932 circuit equations against 1528 before, and its three runs
now take about 70 core-minutes of run time. On 2 cores the run would take about 136 minutes, over
CI's 120, which the ci-budget item on the pending list records. Fewer bank devices (one out device
a plate, shared top-plate switches in the 1 MHz groups) or moving the slow and fast runs of
filter_sfdr and filter_psrr to a make target are the next steps; the second moves rows out of CI
and needs a decision of its own.

Against the run of a0d622e, the split took one `.ci/run` to 196.2 core-minutes instead of 307.4 and 30.5
minutes instead of 52.6 on 8 cores, and its whole-filter runs hold about half the accepted
timepoints. Neither figure reaches the budget of 120 core-minutes and 25 minutes, so the gap stands
in `signoff/pending` (ci-budget) with three recorded attempts: the settings of one deck alone before
the split (see Time step of the whole-filter runs), the split with the logic benches at xtrtol 3,
and the split with xtrtol 5 and the SFDR run at trtol 1. In the run of 99c4ad8 the whole-filter
benches took about 158 core-minutes (the sum of their run times with every core busy), and
the rest (the short benches, among them the 90 runs of monitor_threshold, the model's parameter
decks, the flow, the tests, the layout and the faults) about 38, of which the model's parameter decks took 17.

The SFDR run is the costliest. At reltol 1e-4 it needs trtol 1, as the whole filter has it, because
trtol 2, 3 and 7 read 1.5, 1.3 and 4.4 dB low at one corner. filter_tones keeps its 38.1 us, since
calibration ends near 14.8 us and the 50 kHz tone needs a 20 us record, and filter_enable its
22.1 us, because the one shorter run that was tried (xtrtol 7 and 20.1 us) moved a settling time by
2.5 us.

At 99c4ad8, on a machine of 2 cores, where `.ci/run` and the Makefile run two jobs, CI would have
taken about half the core-minutes (98 minutes) plus the build and the tests (about 2 minutes), the
flow (about 3) and the last long run (a filter_sfdr run, about 18 minutes of one core), about 121
minutes against CI's limit of 120. With the corner modes and filter4 that estimate is far over the
limit (see above), so a 2-core CI machine would not pass this revision.

### Time step of the whole-filter runs

Before the benches were split, we profiled one filter_tones run at tt with ngspice's own counters (`rusage all` after the tran)
and the time column of its vout record. It took 77,412 accepted and 22,861 rejected timepoints
and 345,000 iterations (3.4 a timepoint), in 807 s of analysis, of which 669 s went to loading the
devices. Once the filter runs, a clock cycle takes 262 points. Of these, 218 fall within 5 ns of the
two clock edges (median step 20 ps) and 44 between them, held by the 2 ns ceiling. A calibration
cycle takes 114 points and a cycle of the supply ramp 88.

The co-simulated logic holds XSPICE devices, and ngspice then cuts trtol from 7 to 1 for the whole
circuit (its log says "Reducing trtol to 1 for xspice 'A' devices"). A `.options trtol` line
therefore changes nothing, while `set xtrtol=N` in the .control block before the tran sets it.
signoff writes the [spice] options into its header as `.option seed=N method=gear` and keeps a
deck's own `.options` lines and `option` commands in the body after it, so a deck's value of the
same option is the one that holds.

The table compares settings of filter_tones against the same deck at reltol 1e-4, each run on
signoff's deck for its corner while the machine was shared with other jobs. Analysis time and
points a cycle are at tt, the points counted from 16 to 37.9 us. A dash marks a corner that was not
run.

| Setting | Analysis (s) | Points a cycle | Corner tt, slow, fast (kHz) | Gain at 50 kHz tt, slow, fast (dB) |
|---|---|---|---|---|
| reltol 1e-4 | 1359 | 558 | 503.51, 502.52, 504.37 | -0.049, -0.024, -0.049 |
| as committed (reltol 1e-3, tmax 2 ns) | 807 | 262 | 503.03, -, 503.67 | -0.042, -, -0.042 |
| tmax 10 ns | 771 | 237 | 503.07, 501.78, 503.73 | -0.039, -0.018, -0.043 |
| tmax 10 ns, clock source edges 50 ps | 730 | 237 | 502.52, -, - | -0.031, -, - |
| xtrtol 3, tmax 10 ns | 465 | 159 | 503.78, -, 502.24 | -0.054, -, -0.026 |
| xtrtol 7, tmax 10 ns | 346 | 109 | 503.68, 502.34, 527.29 | -0.045, -0.037, -0.312 |
| xtrtol 10, tmax 10 ns | 289 | 93 | 502.24, -, - | -0.061, -, - |
| xtrtol 20, tmax 20 ns | 195 | 60 | 513.16, -, - | -0.266, -, - |
| chgtol 1e-13, tmax 10 ns | 312 | 108 | 497.44, -, - | 0.008, -, - |
| method=trap, xtrtol 7, tmax 10 ns | 232 | 75 | 504.78, -, - | -0.082, -, - |

Against the windows of that time (0.1% of corner), no setting that saved a third kept the corner
close enough at every corner, and the committed settings themselves read 0.70 kHz low at fast, within
the numerical scatter of reltol 1e-3. The benches kept their time step then, and the windows are now
a tenth of each row's own (see Cost of proof). Looser steps at the clock edges move the gains most at
fast, where xtrtol 7 put the corner 23 kHz high. The power (within 0.07% at every setting), the
rejection and filter_enable's offsets (within 0.006 mV at tt with tmax 10 ns) are far less sensitive
than the corner. A run at reltol 1e-4 with xtrtol 7 and tmax 10 ns on the circuit with the advanced
phases had not finished after 13.5 minutes of one core at any of the three corners and was stopped.

### Release

Each configuration was last run with `--release` on commit 80f202c, before the advanced phases,
with an empty `signoff/pending`:

| Command | Last line | Time |
|---|---|---|
| `signoff run signoff/filter.toml --release -j 8` | `SIGNOFF PASS filter: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt` | 28.0 minutes |
| `signoff run signoff/opamp.toml --release -j 2` | `SIGNOFF PASS opamp: 6 passed; not applicable: lef, rebuilt, goals` | 0.5 minutes |

No release run was made on the present revision, since `signoff/pending` holds the goal
model_sfdr_agreement and the budget of CI (ci-budget). Every locked row is met in the CI run named
under Results. No row stands out of reach. The stretch rows are printed and gate nothing: the model's SFDR is met at every
corner, and the op-amp noise stretch of 15 nV/rtHz is met only at slow.

### Runs kept outside CI

| Run | Command | Result |
|---|---|---|
| Calibration decision against a forced residual, 20 uV steps (schematic) | `make trip` | the sign flips within 7.3 uV (tt), 6.2 uV (slow) and 6.8 uV (fast) of zero effective offset, for both op-amps |
| Op-amp gm1, GB and slew rate against the sizing script's evaluation of the drawn op-amp (schematic) | `make gbw` | gm1 within 1.2%, GB within 4.2% and slew rate within 3.9% at tt, slow and fast (second of three attempts, doc/failures.rst); a one-off run on Magic's full extraction gave GB within 5.2% and slew rate within 9.4% (the bench cannot read gm1 there) |
| Each block's shortest bench at the crossings: ss with bcs passives at -40 and 85 C (1.14 V), ff with wcs passives at -40 and 85 C (1.26 V), ff with wcs at 85 C and 1.14 V | `make -j2 crossings` | every figure within its bar; see the table below |
| Our LU.b and wide-line spacing measurement on the drawn op-amp | `make rules` (in `make check`) | no violation; the kit's deck agrees on these rules |
| Whole filter calibrating during a 100 us supply ramp with en high, slow corner (schematic, nominal devices) | `make ramp` | ok released calibration near 1.03 V, done at 103.2 us, offsets after calibration 0.26 and 0.28 mV; run without mismatch, because signoff draws mismatch only for rows with samples |
| Bias, switch, clock and sign buffer at slow and hot, fast and cold, fast and hot at 1.14 V (schematic) | `make bench BENCH=bias_check` and the like | every figure in range; see doc/failures.rst for what was mended |
| Reference runs of the whole filter with the logic at reltol 1e-4, and of the core at reltol 1e-5 | `make reference` | every bench of CI within its windows at tt, slow and fast; see Cost of proof |
| The corner modes' tone benches at slow and fast | `make modes` | see Corner modes under Verification; the 1 MHz mode's stopband misses at slow and is on the pending list |
| The corner modes' tone benches at the five crossings | `make crossings` (filter_bw10 and filter_bw01) | see Corner modes under Verification |
| filter4's SFDR on the transistors, the cascade model's corner against the transistors', and filter4's calibration at slow and fast, with every row of signoff/filter4.toml | `make cascade` (cascade/filter4.toml, about 6 core-hours) | see filter4 under Results |
| filter4's shortest benches (opamp_pm4, filter4_noise, clockgen_check4) at the five crossings and with vref at 0.55 and 0.7 V at tt, slow and fast | `make -j2 crossings4` (crossings/filter4.toml) | every figure within its bar; see the table below |
| The model bench at tt with Cc at half area, and without, both on Magic's own extraction | `signoff sim signoff/filter.toml model --corner tt` on two copies | GB read 118.5 against 61.1 MHz, model noise 190 against 137 uVrms; see Results |

The crossings were run once with `make -j2 crossings`, the op-amp as its merged extraction and the
other blocks as schematics, and once with `CROSSINGS_FLAGS=--schematic`. The bias benches ran on
the bias cell with hysteresis, the others on the revision before it (one opamp_pm rerun at ss, bcs,
85 C with the new bias cell gave the same margins). opamp_pm and opamp_noise were run again at every
crossing, extracted and schematic, once their DC level was fixed (doc/design_review.rst, case 19):
the worst margins came out the same and the noise 0.1 to 0.2 nV/rtHz lower. clockgen_check was run
again at every crossing once the clock generator had its advanced phases, with the bench's switch
loads cut from 20 a phase to those of the filter. Worst figure of each bench:

| Bench | ss, bcs, -40 C | ss, bcs, 85 C | ff, wcs, -40 C | ff, wcs, 85 C | ff, wcs, 85 C, 1.14 V | Bar |
|---|---|---|---|---|---|---|
| opamp_pm, worst of seven loops, extracted, Rz 3.6 um (Rz 2.4 um) (deg) | 64.1 (55.4) | 64.7 (56.1) | 76.0 (65.3) | 75.6 (66.2) | 75.0 (64.9) | at least 55 |
| opamp_pm with the corner banks, worst loop in any mode (deg) | 63.1 | 63.6 | 75.1 | 75.6 | 74.1 | at least 55 |
| opamp_noise at 100 kHz, extracted (nV/rtHz) | 14.1 | 19.7 | 13.1 | 18.7 | 18.7 | at most 25 |
| opamp_trim reach / step (mV) | 5.20 / 0.167 | 5.31 / 0.170 | 4.63 / 0.149 | 4.87 / 0.156 | 4.94 / 0.159 | reach at least 0 |
| calib_trip trip point, both op-amps (uV) | -4.3 | -6.5 | 3.9 | 7.4 | -1.7 | within one 20 uV step |
| tgate_check worst on-resistance (Ohm) | 1783 | 1301 | 556 | 580 | 705 | at most 2000 |
| clockgen_check non-overlap (ns) | 1.72 | 2.20 | 1.19 | 1.56 | 1.76 | 1 to 3 |
| clockgen_check advance, four edges (ns) | 1.55 to 1.56 | 1.41 to 1.43 | 1.47 to 1.48 | 1.42 to 1.43 | 1.46 to 1.47 | 1 to 2 |
| signbuf_check wrong signs / parked current (nA) | 0 / 0.08 | 0 / 0.70 | 0 / 1.6 | 0 / 23 | 0 / 20 | no wrong sign |
| bias_check supply at which ok rises (V) | 1.035 | 1.037 | 1.034 | 1.037 | 1.037 | below 1.14 |
| bias_startup after the ramp / after en (us) | 0 / 0.06 | 0 / 0.16 | 0 / 0.11 | 0 / 0.11 | 0 / 0.13 | at most 2 |

The worst loop is OA2 in the calibration unity-gain step with the 1 pF load, at slow transistors
with fast passives. The extraction costs about 4.5 degrees at every corner, and the fast capacitors
about 5 degrees more, because a smaller Cc raises the crossover while the output pole stays low with
slow transistors. With Rz at 3.6 um that loop keeps 64.1 degrees there (see Phase margin headroom).

filter4's crossings ran once with `make -j2 crossings4` on 8a557cf, the op-amps as their merged
extraction. The phase margin is the worst of its 13 loops, which at the crossings is OA4 in the
calibration step with the 1 pF load, or the trim converter loop with vref at 0.55 V at fast. The
noise is the frozen-phase .noise estimate to 500 kHz, phase 1 and phase 2.

| Corner | opamp_pm4 (deg) | filter4_noise (uVrms) | Advance (ns) | Non-overlap (ns) |
|---|---|---|---|---|
| ss, bcs, -40 C | 65.5 | 15.1, 12.2 | 1.54 to 1.55 | 1.84 |
| ss, bcs, 85 C | 65.7 | 23.6, 20.9 | 1.40 to 1.41 | 2.32 |
| ff, wcs, -40 C | 73.7 | 15.4, 12.1 | 1.47 to 1.48 | 1.25 |
| ff, wcs, 85 C | 70.2 | 25.6, 22.2 | 1.41 to 1.42 | 1.63 |
| ff, wcs, 85 C, 1.14 V | 71.0 | 24.5, 21.2 | 1.46 to 1.47 | 1.84 |
| tt, vref 0.55 V | 71.1 | 17.3, 14.1 | 1.41 to 1.42 | 1.70 |
| slow, vref 0.55 V | 72.5 | 14.6, 11.5 | 1.80 to 1.81 | 1.84 |
| fast, vref 0.55 V | 63.4 | 28.4, 25.1 | 1.19 to 1.20 | 1.62 |
| tt, vref 0.7 V | 70.7 | 17.7, 14.3 | 1.41 to 1.42 | 1.70 |
| slow, vref 0.7 V | 72.8 | 15.1, 11.8 | 1.81 | 1.83 |
| fast, vref 0.7 V | 65.4 | 27.2, 24.0 | 1.20 to 1.21 | 1.63 |
| Bar | at least 55 | none | 1 to 2 | 1 to 3 |

The trim converter loop loses about 4.5 degrees at fast against the second order's bias cell
(64.8 against 69.4), from the two added mirror units on its gate node. filter4's tone and
calibration benches were not run at the crossings.

The benches are plain ngspice decks in `benches/`, one per analysis, each named as the figure it
prints. `filter_tones` and `filter_enable` run the whole filter with the logic co-simulated. The tone
and settling measurements (`measure/`) have their own unit tests.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE file a block, filter.spice, the top level, and filter4.spice with its two section files |
| rtl/ | calib.sv, its four-op-amp top calib4.sv, their d_cosim wrappers and the Icarus benches |
| sizing/ | the excess-bias sizing script and its device characterisation |
| filter/ | the coefficient and capacitor-unit scripts, with the corner modes' unit sets, the cascade's sections and the script that types out their netlists |
| benches/ | one ngspice deck a bench, the logic co-simulation fixture and the logic bench |
| measure/ | post-processing that benches run |
| model/ | the Python model of the filter, the model bench and its decks |
| flow/ | the ORFS configurations of the logic, for two and four op-amps, and its script |
| layout/ | the Magic script of the op-amp, its extraction and finger merging, our rule measurement and the layout picture |
| signoff/ | filter.toml, filter4.toml and opamp.toml, the locked limits copies and the pending list |
| crossings/ | the configurations of the crossings, for the filter and for filter4, run by hand |
| modes/ | the configuration of the corner modes' tone benches at slow and fast, run by hand |
| cascade/ | the configuration of filter4's runs outside CI (make cascade) |
| reference/ | the reference runs of the whole filter at reltol 1e-4 and their configuration, run by hand |
| tests/ | unit tests, tests/cases (inputs written here), tests/faults (planted-bug patches) |
| doc/ | datasheet, design review, design failures and the plots |
