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

The OTA and the first integrator's switched-capacitor network (`integ1_sc`: its capacitor arrays, transmission gates, top-plate and input-short switches) are drawn by `layout/core.py`, clean in the kit's KLayout DRC, matched by LVS and extracted for capacitance. Every testbench that holds them simulates their extraction: all three OTAs, so every whole-filter figure, the stability margins and the start-up. The wire that joins the OTA and `integ1_sc` inside `integ1` is not extracted. The bias block, the clock generator, the trim array, the comparator, the other integrators' switches and capacitors and the switches outside `integ1_sc` are simulated from their SPICE netlists with estimated wire loads, which is why the tool's own table reads "met on the schematic". All figures come from one run, `bash .ci/run` on a clean clone of commit 9b72e07 on 2026-12-24 (8 cores), whose `signoff run` ended in SIGNOFF OPEN for the filter, every failed row being on `signoff/pending`, and in SIGNOFF PASS for the drawn core. Corners are tt (1.20 V, 27 C), slow (ss, worst-case resistors and capacitors, 1.08 V, -40 C) and fast (ff, best-case resistors and capacitors, 1.32 V, 125 C), and 'worst' is the worst over the corners, or over the mismatch samples where so stated.

The table below gives every row of the specification and of the project. In the source column, "extracted core" means transistors with the OTA and `integ1_sc` extracted and every other block from its schematic.

| row | what | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| gain_5k | gain at 5 kHz against 1 kHz, minus the design value | within +-0.5 dB | -0.003666 dB | fast | extracted core | met |
| atten_30k | attenuation at 30 kHz | at least 15 dB | 17.21 dB | slow | extracted core | met |
| thd_5k | THD at 5 kHz, 300 mVpp output | at most -50 dBc | -69.92 dBc | slow | extracted core | met |
| pm_ota1 | phase margin of OTA 1, integrating and hold loads | at least 60 deg | 81.02 deg | fast | extracted core | met |
| pm_ota2 | phase margin of OTA 2 | at least 60 deg | 68.5 deg | fast | extracted core | met |
| pm_ota3 | phase margin of OTA 3 | at least 60 deg | 70.24 deg | fast | extracted core | met |
| bias_startup | bias at 90 % after 1 us and 100 us supply ramps | at most 20 us | 1.771 us | slow | extracted core | met |
| trim_up | output shift at code +31 | at least 25 mV | 34.4 mV | slow | extracted core | met |
| trim_down | output shift at code -31 | at least 25 mV | 34.4 mV | slow | extracted core | met |
| power | supply power from VDD, at tt | at most 180 uW | 102.3 uW | tt | extracted core | met |
| main_tt | whole circuit from a supply ramp, calibration co-simulated, offset after release, 5 mismatch samples at tt | at most 5 mV | 1.259 mV | tt sample 4 | extracted core | met |
| main_corners | the same record at each corner, no mismatch | at most 5 mV | 0.3996 mV | slow | extracted core | met |
| cal_cycles | stretch: clock cycles from reset release to done | at most 200 | 85 cycles | tt | extracted core | met (stretch) |
| noise | stretch: output noise, an estimate from .noise and kT/C | at most 150 uVrms | 531.4 uVrms | fast | extracted core | missed (stretch), on `signoff/pending` |
| trim_bits_up | project: worst single upward bit against a fitted LSB | at most 10 % | 0.5085 % | fast | extracted core | met |
| trim_bits_down | project: worst single downward bit against a fitted LSB | at most 10 % | 0.9719 % | fast | extracted core | met |
| pm_vcmi | project: phase margin of the VCMI buffer on its switched loads | at least 60 deg | 68.04 deg | fast | extracted core | met |
| comp_sigma | project: comparator offset sigma over 30 seeds at tt | at most 1.5 mV | 0.5767 mV | tt | schematic | met |
| residual, model_agree, logic_bench, logic_reset, flow rows | the model, its testbenches and the logic's flow | see the specification | | | | not built, on `signoff/pending` |

The power-up records read an untrimmed offset of -5.53 to +1.23 mV (final codes -1 to +5) over the five mismatch samples at tt, and each passed the check of its own calibration trajectory (each trial step within 20 % of its weight, each answer and each keep or drop as calsar's rule says). The trim LSB fitted by the trim testbench is 1.109 to 1.120 mV over the corners. The noise estimate splits at fast into 111, 332, 379 and 128 uVrms (kT/C, VCMI, OTA thermal, OTA flicker); three recorded attempts on the OTA, in `doc/failures.md`, brought it to 469 uVrms at best, and VCMI's part alone is above the row.

The drawn core, from `signoff run signoff/core.toml` in the same run, is listed below.

| cell | area | DRC | LVS | extracted wiring | pm_ota1, core configuration |
|---|---|---|---|---|---|
| `ota` | 4018.8 um2 | clean | match | 110 fF | 81.0 deg at fast, 91.5 at slow |
| `integ1_sc` | 19071 um2 | clean | match | 922 fF | |

`doc/layout_ota.png` and `doc/layout_integ1_sc.png` show the two cells, drawn by `layout/core.py`. `doc/response.png` shows the node responses of the capacitors as built, from the design script (no simulation). `doc/calibration.png` shows the held output during power-up calibration at tt, mismatch sample 1, from the CI run on d382a2b (schematic, earlier waits of calsar), made by `doc/plots.py`. `doc/crossings.md` gives every block testbench at the crossings of the corners (schematic, outside CI).

### 2.1 Cost of the check

The records are sized to what their figures need. The table below gives each testbench of `make check`, its records, its periods of whole-filter transient, the seconds a period of its slowest record with eight simulations at once, and its CPU-minutes, from the same run. The model's testbenches and the logic's flow are not built yet, and their lines are estimates.

| testbench | what runs | records | periods each | s a period, slowest | CPU-minutes |
|---|---|---|---|---|---|
| powerup | whole circuit, logic co-simulated | 8 | 97 | 7.00 | 88.0 |
| trim | whole filter, code steps | 3 | 258 | 3.82 | 45.5 |
| tones | whole filter, 1, 5 and 30 kHz | 3 | 70 | 3.64 | 11.8 |
| thd | whole filter, 5 kHz | 3 | 56 | 3.62 | 9.3 |
| power | whole filter, tone | 1 | 30 | 3.74 | 1.9 |
| comp_offset | comparator, 10 strobes | 30 |  |  | 2.4 |
| noise | held loops, .noise | 3 |  |  | 1.3 |
| stab | held loops, AC | 3 |  |  | 0.7 |
| startup | bias, 160 us | 3 |  |  | 0.2 |
| the rest | pytest, builds, the drawn core's configuration, the faults' reruns, and CPU time beyond each run's wall time | | | | 10.7 |
| make check, measured | | | | | 171.8 |
| calmodel, estimate | block simulations and the model, 30 seeds at each corner | 90 |  |  | 18.0 |
| agree, estimate | block simulations, the model and a 40-period transistor tone | 3 | 40 |  | 7.5 |
| logic and flow, estimate | calsar's bench and reset test in Icarus, the stock OpenROAD flow |  |  |  | 5.5 |
| faults of the model and logic, estimate | one calmodel run, one logic run |  |  |  | 0.3 |
| sum with the estimates | | | | | 203.1 |

`make check` took 1599 s of wall time and 10257 s user plus 50 s system CPU time, 172 CPU-minutes. That is over the 170 CPU-minutes aimed at for this stage, and with the model's estimated benches the table sums to 203 CPU-minutes, over the 200 that keep CI within 120 minutes on 2 cores. The power-up records alone, eight of them by the locked rows, take 88 CPU-minutes, because ngspice lowers trtol to 1 when XSPICE devices are present and setting it back stopped records on 'timestep too small' (`doc/failures.md`, entry 30).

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

The project needs ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, a Python with KLayout's module at `$PYTHON_EXE` for the kit's PCells, Python 3 (the packages in `requirements.txt` come from PyPI through the Makefile), and `signoff`, the sign-off tool of this team. `signoff run` judges every row of the specification at the typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. Rows not yet met, and parts not built yet, stand in `signoff/pending`, which CI prints; while it holds any row the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing and calls `make check`.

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
