# corlap

corlap is a third-order switched-capacitor leapfrog low-pass filter for IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 125 C. Its response is a 0.1 dB-ripple Chebyshev with an 11 kHz band edge at a 100 kHz clock. It serves as the anti-alias and smoothing stage ahead of a converter. The filter is single-ended around a common-mode voltage (VCM) from the bench, and nulls its own output offset at power-up through a 6-bit trim array, a StrongARM comparator and SAR logic in SystemVerilog.

The design follows the exact LDI method of Davis and Trick (Co, "Design, Optimization and Implementation of Bilinear Low-Pass Switched-Capacitor Leapfrog Filters", section 3.3.1). The gain constants come from the LDI-mapped z-plane poles, the terminations are minus-half-delay damping branches, and every internal node is scaled to unity peak gain (section 4.2). `design/leapfrog.py` goes from `design/filter.toml` to the capacitor arrays in `cells/caps.spice`.

## 1. Block diagram

The signal path and its blocks are shown below.

```
             VTRIM     CAL                                       VCM  VDD
               |        |                                         |    |
            +------+ +--+-----+                              +----+----+----+
            | trim |-| integ1 |--V1--+                       |     bias     |-- IB1 IB2 IB3
            +------+ | -VIN   |      |    +--------+         | VCMI buffer  |-- VCMI
  VIN --1k-----------| -V2    |      +--->| integ2 |--V2--+  +--------------+
                     | damped |<--------- | +V1    |      |
                     +--------+    V2     | +V3    |<--+  |
                                          +--------+   |  v
                                                     +----------+
                                                     |  integ3  |--V3 = VOUT--> next stage (2 pF)
                                                     |  -V2     |
                                                     |  damped  |
                                                     +----------+
  CLK --> clkgen --> P1 P1D P2 P2D and complements, to every switch
  VOUT, VCM --> comp --> CMP --> calsar (SystemVerilog) --> TRIM[5:0] CAL STROBE DONE
```

## 2. Results

Six leaf cells are drawn by `layout/core.py`, clean in the kit's KLayout DRC, matched by LVS and extracted for capacitance: the OTA, the three integrators' switched-capacitor networks (`integ1_sc`, `integ2_sc` and `integ3_sc`: their capacitor arrays, transmission gates and top-plate switches, and the first one's input-short switches), the trim array (`trim`) and the comparator (`comp`). Every testbench that holds them simulates their extraction, so every whole-filter figure, the stability margins, the start-up, the power-up records and the model's fit. The bias block with its VCMI buffer and the clock generator are simulated from their SPICE netlists with estimated wire loads, which is why the tool's own table reads "met on the schematic". The joins between cells are not extracted: the wires that join each OTA to its network inside `integ1`, `integ2` and `integ3`, and the nets between blocks at the top level, which carry an estimated 20 fF. All figures come from one run, `bash .ci/run` on a clean clone of commit 14aae75 on 2026-12-25 (8 cores), whose `signoff run` ended in SIGNOFF PASS for the filter and for the drawn core. Corners are tt (1.20 V, 27 C), slow (ss, worst-case resistors and capacitors, 1.08 V, -40 C) and fast (ff, best-case resistors and capacitors, 1.32 V, 125 C), and 'worst' is the worst over the corners, or over the mismatch samples where so stated. The datasheet, `doc/datasheet.md`, gives the same figures with their margins, pins and curves.

The table below gives every row of the specification and of the project. In the source column, "extracted core" means transistors with the six drawn cells extracted and the bias and clock generator from their schematics, and "model" means the real-number model fitted to block simulations of the extracted core at the same corner and sample.

| row | what | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| gain_5k | gain at 5 kHz against 1 kHz, minus the design value | within +-0.5 dB | +0.0028 dB | slow | extracted core | met |
| atten_30k | attenuation at 30 kHz | at least 15 dB | 17.17 dB | slow | extracted core | met |
| thd_5k | THD at 5 kHz, 300 mVpp output | at most -50 dBc | -69.81 dBc | slow | extracted core | met |
| pm_ota1 | phase margin of OTA 1, integrating and hold loads | at least 60 deg | 84.50 deg | fast | extracted core | met |
| pm_ota2 | phase margin of OTA 2 | at least 60 deg | 74.82 deg | fast | extracted core | met |
| pm_ota3 | phase margin of OTA 3 | at least 60 deg | 76.07 deg | fast | extracted core | met |
| bias_startup | bias at 90 % after 1 us and 100 us supply ramps | at most 20 us | 1.936 us | tt | extracted core | met |
| trim_up | output shift at code +31 | at least 25 mV | 39.62 mV | slow | extracted core | met |
| trim_down | output shift at code -31 | at least 25 mV | 39.60 mV | slow | extracted core | met |
| residual | offset after calibration, 30 mismatch samples at each corner, with the output noise at each decision | at most 5 mV | 2.371 mV | fast sample 25 | model | met |
| power | supply power from VDD, at tt | at most 180 uW | 108.2 uW | tt | extracted core | met |
| model_agree | 5 kHz gain, model minus transistors | within +-0.3 dB | -0.0079 dB | slow | model, extracted core | met |
| main_tt | whole circuit from a supply ramp, calibration co-simulated, offset after release, 5 mismatch samples at tt | at most 5 mV | 0.649 mV | tt sample 3 | extracted core | met |
| main_corners | the same record at each corner, no mismatch | at most 5 mV | 1.190 mV | fast | extracted core | met |
| cal_cycles | stretch: clock cycles from reset release to done | at most 200 | 89 cycles | every corner | extracted core | met (stretch) |
| noise | stretch: output noise, an estimate from .noise and kT/C | at most 150 uVrms | 299.9 uVrms | fast | extracted core | missed (stretch), on `signoff/pending` |
| logic_bench | failed checks of calsar's bench around the model | 0 | 0 | | model | met |
| logic_reset | outputs unknown after reset, in Icarus | 0 | 0 | | RTL | met |
| flow_route | route violations, stock OpenROAD flow | 0 | 0 | | layout of calsar | met |
| flow setup and hold | worst slack at slow and fast, 5 % derate | at least 0 ns | hold 0.370 ns at slow, 0.125 ns at fast; setup 2998.9 ns at slow | | layout of calsar | met |
| trim_bits_up | project: worst single upward bit against a fitted LSB | at most 10 % | 3.59 % | fast | extracted core, block record | met |
| trim_bits_down | project: worst single downward bit against a fitted LSB | at most 10 % | 3.69 % | fast | extracted core, block record | met |
| trim_carry | project: worst step at a major carry, both signs, against one LSB | within 0.5 LSB | 0.098 LSB | fast | extracted core, block record | met |
| noise_hold | project: output noise estimate at every corner, 1.2 times the best figure reached | at most 360 uVrms | 299.9 uVrms | fast | extracted core | met |
| pm_vcmi | project: phase margin of the VCMI buffer on its switched loads | at least 60 deg | 90.34 deg | slow | extracted core | met |

The power-up records read an untrimmed offset of -6.24 to +0.09 mV (final codes 0 to +5) over the tt record and its five mismatch samples, and each passed the check of its own calibration trajectory (each trial step within 20 % of its weight, each answer and each keep or drop as calsar's rule says). These records carry no noise. The fast record starts at +1.03 mV, under one LSB, and keeps code 0, which leaves 1.19 mV on the side where it started, as calsar's rule intends. The model's residual over its 30 samples, with a seeded noise sample of the same corner's estimate (255 to 300 uVrms) at each decision, has a mean of 0.78, 0.58 and 0.70 mV at tt, slow and fast. The trim LSB, the full range over 31, is 1.278 to 1.324 mV over the corners, against a design LSB of 1.314 mV, which includes each drawn unit's 0.34 fF of wiring to TOP. The single bits come from `trimbits`, a record of the first integrator with the trim array and its real load (15 periods, one code each). The noise estimate splits at fast into 111, 42, 252 and 112 uVrms (kT/C, VCMI, OTA thermal, OTA flicker), against 111, 332, 379 and 128 before the VCMI buffer became a single stage on a 190 pF MOS capacitor and the OTA's Cc went from 2.2 to 5.0 pF. Six recorded attempts, in `doc/failures.md`, leave it at twice the stretch row, and the datasheet's noise section gives what 150 uVrms would take. The four planted faults of the filter (the Miller capacitor at a quarter, the bias start-up cut, the SAR keeping a bit on the wrong sense and a comparator input device at a quarter of its twin's width, the last run on the schematics since it patches the comparator's netlist) each failed their row in the same run. The quarter Miller capacitor gives pm_ota3 39.4 deg at fast and 61.4 deg at slow.

The drawn core, from `signoff run signoff/core.toml` in the same run, is listed below. Its configuration holds rows on each cell alone, with the deck's own copies of the blocks it does not list.

| cell | area | DRC | LVS | extracted wiring | rows of the core configuration, worst |
|---|---|---|---|---|---|
| `ota` | 12797 um2 | clean | match | 183 fF | |
| `integ1_sc` | 19071 um2 | clean | match | 922 fF | pm_ota1 84.5 deg at fast (at least 60) |
| `integ2_sc` | 25392 um2 | clean | match | 739 fF | pm_ota2 74.8 deg at fast (at least 60) |
| `integ3_sc` | 23173 um2 | clean | match | 626 fF | pm_ota3 76.1 deg at fast (at least 60) |
| `trim` | 7412 um2 | clean | match | 526 fF | trim_carry_cell 0.104 LSB at fast (within 0.5) |
| `comp` | 31930 um2 | clean | match | 1048 fF | comp_sigma 0.520 mV and comp_mean -0.333 mV over 30 seeds at tt (at most 1.5, within +-1); comp_decide 180 ns at slow (at most 200); comp_kick 0.179 mV at fast (at most 0.2) |

Two planted layout faults are caught there: a via left out of `integ1_sc` fails LVS, and a leftover dp track under the comparator's sampling capacitors, which LVS passes, fails comp_mean at -3.61 mV. `doc/layout_*.png` show the six cells, drawn by `layout/core.py`. `doc/response.png`, `doc/calibration.png` and `doc/noise.png` are made by `doc/plots.py` from the same run. `doc/records.md` holds the longer records of the model, and `doc/crossings.md` every block testbench at the crossings of the corners (schematic, outside CI).

### 2.1 Cost of the check

The records are sized to what their figures need. The table below gives each testbench of `make check`, its records, its periods of whole-filter transient, the seconds a period of its slowest record with eight simulations at once, now and in the run of commit 12fbf69 (with only the OTA and the three networks drawn), and the sum of its runs' wall times, from the run named above (commit 14aae75). Every run is one ngspice thread. The last four rows belong to the drawn core's configuration.

| testbench | what runs | records | periods each | s a period, slowest | before (12fbf69) | minutes, sum of runs |
|---|---|---|---|---|---|---|
| powerup | whole circuit, logic co-simulated | 8 | 101 | 6.98 | 6.11 (97 periods) | 91.6 |
| calmodel | the fit's block simulations (11 periods of the three integrators and the trim array, OTA gains, comparator search, two .noise runs of the held loops) and the model with calsar | 90 | 11 | | | 21.0 |
| trim | whole filter, codes 0, +31 and -31 | 3 | 90 | 3.51 | 3.02 | 15.0 |
| thd | whole filter, 5 kHz | 3 | 56 | 3.88 | 2.91 | 10.5 |
| tones | whole filter, 1, 5 and 30 kHz | 3 | 70 | 2.26 | 1.63 | 7.1 |
| agree | the fit, the model's tones and a transistor tone | 3 | 40 | | | 4.1 |
| noise | held loops, .noise, and the estimate | 3 | | | | 2.0 |
| stab | held loops, AC | 3 | | | | 1.3 |
| flow | stock OpenROAD flow of calsar, 2 threads | 1 | | | | 1.2 |
| power | whole filter, tone | 1 | 30 | 1.80 | 1.43 | 0.9 |
| trimbits | the first integrator with the trim array, one code a period | 3 | 15 | | | 0.4 |
| startup, logic | bias, 160 us; Icarus | 4 | | | | 0.2 |
| comp_offset (core) | extracted comparator, 10 strobes | 30 | | | | 4.3 |
| comp (core) | extracted comparator, offset search and two decision records | 3 | | | | 3.5 |
| trim_cell (core) | extracted trim array, two periods a code, 19 codes | 3 | | | | 2.1 |
| stab (core) | each OTA on its extracted network, AC | 3 | | | | 1.0 |
| make check, measured CPU time | | | | | | 168.3 |

`make check` took 1434 s of wall time and 9925 s user plus 170 s system CPU time, 168.3 CPU-minutes, within the 200 that keep CI within 120 minutes on 2 cores. The runs' wall times add to 166.2 minutes. The extracted trim array and comparator made each whole-filter record 15 to 42 % slower a period than in the run of commit 12fbf69, which took 133.3 CPU-minutes in 1068 s. The power-up records also run four periods longer, since calsar now waits ten cycles before its B0 decision, and the drawn core's configuration adds the comparator's and the trim array's own benches (10.9 minutes). A `bash .ci/run` on a clean clone of commit 9c3e99c (documents and curves from the run above) ended in SIGNOFF PASS for both configurations with make check at 1411 s of wall time and 9777 s user plus 158 s system CPU time, 165.6 CPU-minutes. The last one, on commit b6a475b (two tests and wording), also ended in SIGNOFF PASS for both, with make check at 1632 s of wall time and 10593 s user plus 166 s system CPU time, 179.3 CPU-minutes, the same work on the same machine. The spread between these runs shows how close the check now stands to the 200-minute bound. The run of commit 51e416f, before the records were sized, took 254.5 CPU-minutes.

The saving against 51e416f came from the changes below, recorded in `doc/failures.md`. The trim array switches two phase lines and holds each bit with a static gate, 37 transistors in place of 80, and its zero bits stay on VSS without switching. The tones deck cut to 15 periods at tt took 27.6 s of CPU against 35.8 s with the earlier array, side by side on one machine, 23 % less. The trim record keeps code zero and the full range of each sign (90 periods in place of 258), and the single bits come from `trimbits` instead. The power-up records, eight of them by the locked rows, stay at trtol 1, since ngspice sets it for XSPICE devices and putting it back stopped records (entries 30, 37 and 47). Both tone records run at a slightly damped trapezoidal rule (xmu 0.4), after stops at fast (entries 51 and 57).

## 3. Use

Two commands do everything on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make` | installs the Python packages the project imports, runs the design script, compiles the calibration logic, and simulates the whole filter at the typical corner, printing its figures |
| `make check` | the test command: the same set-up, the drawn core, pytest, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the six cells of the core into `build/layout/` and their pictures into `doc/` |
| `make crossings` | runs the block testbenches at the crossings of the corners, outside CI, and rewrites the tables of `doc/crossings.md` |
| `make flow` | takes the calibration logic through the kit's stock OpenROAD flow under `build/flow/` and prints its route violations and slacks |
| `make model-response` | fits the model at each corner and prints its response from 100 Hz to 50 kHz against the design script's, outside CI |
| `make calibration-300` | runs the fitted model's calibration over 300 mismatch samples at tt, outside CI |

The project needs ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, a Python with KLayout's module at `$PYTHON_EXE` for the kit's PCells, OpenROAD and Yosys with OpenROAD-flow-scripts at `$FLOW_HOME` for the logic's flow, Python 3 (the packages in `requirements.txt` come from PyPI through the Makefile), and `signoff`, the sign-off tool of this team. `signoff run` judges every row of the specification at the typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. Rows not yet met, and parts not built yet, stand in `signoff/pending`, which CI prints; while it holds any row the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing and calls `make check`.

## 4. Layout of the project

| folder | contents |
|---|---|
| `design/` | the response specification and the design script |
| `cells/` | one block a file, hand-written SPICE; `caps.spice` is generated |
| `layout/` | the gdstk script of the drawn core |
| `benches/` | ngspice testbenches |
| `meas/` | measurement scripts, run after the benches |
| `rtl/` | the calibration logic |
| `model/` | the real-number model, its fit on transistors, and the runners of its testbenches |
| `tb/` | Icarus testbenches of the logic and the model |
| `flow/` | the OpenROAD configuration, constraints and run script of the calibration logic |
| `signoff/` | the sign-off configurations of the filter and of the drawn core, the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings and the script that writes their tables |
| `tests/` | pytest, with the cases and planted faults |
| `doc/` | design review table, design failure notes, the crossings, plots and layout pictures |
