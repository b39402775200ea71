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

The OTA and the first integrator's switched-capacitor network (`integ1_sc`: its capacitor arrays, transmission gates, top-plate and input-short switches) are drawn by `layout/core.py`, clean in the kit's KLayout DRC, matched by LVS and extracted for capacitance. Every testbench that holds them simulates their extraction: all three OTAs, so every whole-filter figure, the stability margins, the start-up and the model's fit. The wire that joins the OTA and `integ1_sc` inside `integ1` is not extracted. The bias block, the clock generator, the trim array, the comparator, the other integrators' switches and capacitors and the switches outside `integ1_sc` are simulated from their SPICE netlists with estimated wire loads, which is why the tool's own table reads "met on the schematic". All figures come from one run, `bash .ci/run` on a clean clone of commit 51e416f on 2026-12-24 (8 cores), whose `signoff run` ended in SIGNOFF PASS for the filter and for the drawn core. Corners are tt (1.20 V, 27 C), slow (ss, worst-case resistors and capacitors, 1.08 V, -40 C) and fast (ff, best-case resistors and capacitors, 1.32 V, 125 C), and 'worst' is the worst over the corners, or over the mismatch samples where so stated. The datasheet, `doc/datasheet.md`, gives the same figures with their margins, pins and curves.

The table below gives every row of the specification and of the project. In the source column, "extracted core" means transistors with the OTA and `integ1_sc` extracted and every other block from its schematic, and "model" means the real-number model fitted to block simulations of the extracted core at the same corner and sample.

| row | what | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| gain_5k | gain at 5 kHz against 1 kHz, minus the design value | within +-0.5 dB | -0.0024 dB | fast | extracted core | met |
| atten_30k | attenuation at 30 kHz | at least 15 dB | 17.22 dB | slow | extracted core | met |
| thd_5k | THD at 5 kHz, 300 mVpp output | at most -50 dBc | -69.92 dBc | slow | extracted core | met |
| pm_ota1 | phase margin of OTA 1, integrating and hold loads | at least 60 deg | 81.02 deg | fast | extracted core | met |
| pm_ota2 | phase margin of OTA 2 | at least 60 deg | 68.5 deg | fast | extracted core | met |
| pm_ota3 | phase margin of OTA 3 | at least 60 deg | 70.24 deg | fast | extracted core | met |
| bias_startup | bias at 90 % after 1 us and 100 us supply ramps | at most 20 us | 1.771 us | slow | extracted core | met |
| trim_up | output shift at code +31 | at least 25 mV | 34.40 mV | slow | extracted core | met |
| trim_down | output shift at code -31 | at least 25 mV | 34.40 mV | slow | extracted core | met |
| residual | offset after calibration, 30 mismatch samples at each corner | at most 5 mV | 2.356 mV | slow sample 30 | model | met |
| power | supply power from VDD, at tt | at most 180 uW | 102.3 uW | tt | extracted core | met |
| model_agree | 5 kHz gain, model minus transistors | within +-0.3 dB | -0.0073 dB | slow | model, extracted core | met |
| main_tt | whole circuit from a supply ramp, calibration co-simulated, offset after release, 5 mismatch samples at tt | at most 5 mV | 1.260 mV | tt sample 4 | extracted core | met |
| main_corners | the same record at each corner, no mismatch | at most 5 mV | 0.400 mV | slow | extracted core | met |
| cal_cycles | stretch: clock cycles from reset release to done | at most 200 | 85 cycles | tt | extracted core | met (stretch) |
| noise | stretch: output noise, an estimate from .noise and kT/C | at most 150 uVrms | 531.4 uVrms | fast | extracted core | missed (stretch), on `signoff/pending` |
| logic_bench | failed checks of calsar's bench around the model | 0 | 0 | | model | met |
| logic_reset | outputs unknown after reset, in Icarus | 0 | 0 | | RTL | met |
| flow_route | route violations, stock OpenROAD flow | 0 | 0 | | layout of calsar | met |
| flow setup and hold | worst slack at slow and fast, 5 % derate | at least 0 ns | hold 0.391 ns at slow, 0.111 ns at fast; setup 2998.8 ns at slow | | layout of calsar | met |
| trim_bits_up | project: worst single upward bit against a fitted LSB | at most 10 % | 0.508 % | fast | extracted core | met |
| trim_bits_down | project: worst single downward bit against a fitted LSB | at most 10 % | 0.972 % | fast | extracted core | met |
| pm_vcmi | project: phase margin of the VCMI buffer on its switched loads | at least 60 deg | 68.04 deg | fast | extracted core | met |
| comp_sigma | project: comparator offset sigma over 30 seeds at tt | at most 1.5 mV | 0.577 mV | tt | schematic | met |

The power-up records read an untrimmed offset of -5.53 to +1.23 mV (final codes -1 to +5) over the five mismatch samples at tt, and each passed the check of its own calibration trajectory (each trial step within 20 % of its weight, each answer and each keep or drop as calsar's rule says). The model's residual over its 30 samples has a mean of 0.58, 0.58 and 0.56 mV at tt, slow and fast. The trim LSB fitted by the trim testbench is 1.109 to 1.120 mV over the corners. The noise estimate splits at fast into 111, 332, 379 and 128 uVrms (kT/C, VCMI, OTA thermal, OTA flicker); three recorded attempts on the OTA, in `doc/failures.md`, brought it to 469 uVrms at best, and VCMI's part alone is above the row. The four planted faults (the Miller capacitor at half, the bias start-up cut, the SAR keeping a bit on the wrong sense and a comparator input device at a quarter of its twin's width) each failed their row in the same run.

The drawn core, from `signoff run signoff/core.toml` in the same run, is listed below.

| cell | area | DRC | LVS | extracted wiring | pm_ota1, core configuration |
|---|---|---|---|---|---|
| `ota` | 4018.8 um2 | clean | match | 110 fF | 81.0 deg at fast, 91.5 at slow |
| `integ1_sc` | 19071 um2 | clean | match | 922 fF | |

`doc/layout_ota.png` and `doc/layout_integ1_sc.png` show the two cells, drawn by `layout/core.py`. `doc/response.png`, `doc/calibration.png` and `doc/noise.png` are made by `doc/plots.py` from the same run. `doc/records.md` holds the longer records of the model, and `doc/crossings.md` every block testbench at the crossings of the corners (schematic, outside CI).

### 2.1 Cost of the check

The records are sized to what their figures need. The table below gives each testbench of `make check`, its records, its periods of whole-filter transient, the seconds a period of its slowest record with eight simulations at once, and its CPU-minutes, from the same run.

| testbench | what runs | records | periods each | s a period, slowest | CPU-minutes |
|---|---|---|---|---|---|
| powerup | whole circuit, logic co-simulated | 8 | 97 | 8.91 | 109.6 |
| trim | whole filter, code steps | 3 | 258 | 4.97 | 59.4 |
| calmodel | the fit's block simulations (11 periods of the three integrators and the trim array, OTA gains, comparator search) and the model with calsar | 90 | 11 | | 32.9 |
| thd | whole filter, 5 kHz | 3 | 56 | 5.00 | 13.0 |
| tones | whole filter, 1, 5 and 30 kHz | 3 | 70 | 3.13 | 9.5 |
| agree | the fit, the model's tones and a transistor tone | 3 | 40 | | 6.1 |
| comp_offset | comparator, 10 strobes | 30 | | | 2.6 |
| flow | stock OpenROAD flow of calsar, 2 threads | 1 | | | 1.4 wall |
| noise | held loops, .noise | 3 | | | 1.6 |
| power | whole filter, tone | 1 | 30 | 2.70 | 1.3 |
| stab | held loops, AC | 3 | | | 1.1 |
| startup, logic | bias, 160 us; Icarus | 4 | | | 0.3 |
| the rest | pytest, builds, the drawn core's configuration, the faults' reruns, and CPU time beyond each run's wall time | | | | 15.7 |
| make check, measured | | | | | 254.5 |

`make check` took 2246 s of wall time and 15163 s user plus 106 s system CPU time, 254.5 CPU-minutes. That is over the 200 CPU-minutes that keep CI within 120 minutes on 2 cores. The same power-up and trim records took 7.00 and 3.82 s a period in the run of commit 9b72e07 a day earlier, so this machine ran them about 25 % slower here, but even at that speed the sum would be near 200. The power-up records, eight of them by the locked rows, run at trtol 1 because ngspice sets it for XSPICE devices, and putting it back stopped records (`doc/failures.md`, entries 30 and 37). The trim array takes a third of every whole-filter record's time (entry 39), and it is the next lever on the cost. A second `bash .ci/run`, on a clean clone of commit b0a62fa (the comparator search's retry and its tests added, documents updated), gave the same figures to every printed digit and SIGNOFF PASS for both configurations in 1923 s of wall time and 13038 s user plus 91 s system CPU time, 218.8 CPU-minutes: power-up 92.6, trim 51.3, calmodel 27.8, THD 11.6, tones 8.3 and agree 5.7. The cost is still over 200.

## 3. Use

Two commands do everything on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make` | installs the Python packages the project imports, runs the design script, compiles the calibration logic, and simulates the whole filter at the typical corner, printing its figures |
| `make check` | the test command: the same set-up, the drawn core, pytest, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the OTA and the first integrator's network into `build/layout/` and their pictures into `doc/` |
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
