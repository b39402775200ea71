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

Every figure below comes from the schematic: the blocks' SPICE netlists on the kit's transistor, MIM capacitor and resistor models, with no layout drawn or extracted yet. All come from one run, `bash .ci/run` on a clean clone of commit d382a2b on 2026-12-23 (8 cores), whose `signoff run` ended in SIGNOFF OPEN: every row that failed is on `signoff/pending`. Corners are tt (1.20 V, 27 C), slow (ss, worst-case resistors and capacitors, 1.08 V, -40 C) and fast (ff, best-case resistors and capacitors, 1.32 V, 125 C); 'worst' is the worst over the corners, or over the mismatch samples where so stated.

| row | limit | worst | where | status |
|---|---|---|---|---|
| gain_5k: gain at 5 kHz against 1 kHz, minus the design value | within +-0.5 dB | 0.0079 dB | slow | met on the schematic |
| atten_30k: attenuation at 30 kHz | at least 15 dB | 17.17 dB | slow | met on the schematic |
| thd_5k: THD at 5 kHz, 300 mVpp output | at most -50 dBc | -70.9 dBc | slow | met on the schematic |
| pm_ota1, pm_ota2, pm_ota3: phase margin, integrating and hold loads | at least 60 deg | 82.3, 70.2, 70.7 deg | fast | met on the schematic (the row asks for extracted; not drawn yet) |
| bias_startup: bias at 90 % after the supply, 1 us and 100 us ramps | at most 20 us | 1.77 us | slow | met on the schematic |
| trim_up, trim_down: output shift at codes +31 and -31 | at least 25 mV | 35.01, 35.01 mV | slow | met on the schematic |
| trim_bits_up, trim_bits_down (the project's own): single-bit error against a fitted LSB | at most 10 % | 0.54, 0.98 % | slow | met on the schematic |
| power: supply power from VDD | at most 180 uW | 102.3 uW | tt | met on the schematic |
| main_tt: whole circuit from a supply ramp with the logic co-simulated, offset after release, 5 mismatch samples | at most 5 mV | 1.81 mV | tt sample 4 | met on the schematic |
| main_corners: the same record at each corner, no mismatch | at most 5 mV | 0.58 mV | fast | met on the schematic |
| cal_cycles (stretch): clock cycles from reset release to done | at most 200 | 94 | every record | met on the schematic |
| noise (stretch): output noise, an estimate from .noise and kT/C | at most 150 uVrms | 484 uVrms | fast | missed on the schematic; listed on `signoff/pending` |
| residual, model_agree, logic_bench, logic_reset, flow rows | see the specification | | | not measured: the model, its benches and the logic flow are not built yet |

The power-up records read an untrimmed offset of -3.92 to +1.35 mV over the five mismatch samples and ended at codes -1 to +2; the trim LSB is 1.129 to 1.144 mV over the corners.

`doc/response.png` shows the node responses of the capacitors as built, from the design script (no simulation). `doc/calibration.png` shows the held output during power-up calibration at tt, mismatch sample 1, from the same CI run (schematic), made by `doc/plots.py`.

Cost, from the same run with eight simulations at a time: a whole-filter record costs 3.4 s a clock period at tt (trim 258 periods in 875 s, tones 120 in 410 s, THD 70 in 236 s), and the power-up record with the co-simulated logic 6.6 s a period (113 periods in 745 s), since ngspice lowers trtol to 1 when XSPICE devices are present. `make check` took 1696 s of wall time and 10433 s user plus 38 s system CPU time, 175 CPU-minutes. The run before it, on commit a6ca8ae, gave the same figures to the printed digits and took 182 CPU-minutes.

## 3. Use

Two commands do everything on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make` | installs the Python packages the project imports, runs the design script, compiles the calibration logic, and simulates the whole filter at the typical corner, printing its figures |
| `make check` | the test command: the same set-up, the drawn core, pytest, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the OTA and the first integrator's network into `build/layout/` and their pictures into `doc/` |
| `make crossings` | runs the block testbenches at the crossings of the corners, outside CI, and rewrites the tables of `doc/crossings.md` |

The project needs ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, a Python with KLayout's module at `$PYTHON_EXE` for the kit's PCells, Python 3 (the packages in `requirements.txt` come from PyPI through the Makefile), and `signoff`, the sign-off tool of this team. `signoff run` judges every row of the specification at the typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. Rows not yet met, and parts not built yet, stand in `signoff/pending`, which CI prints; while it holds any row the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing and calls `make check`.

## 4. Layout of the project

| folder | contents |
|---|---|
| `design/` | the response specification and the design script |
| `cells/` | one block a file, hand-written SPICE; `caps.spice` is generated |
| `layout/` | the gdstk script of the drawn core |
| `benches/` | ngspice testbenches |
| `meas/` | measurement scripts, run after the benches |
| `rtl/`, `tb/` | the calibration logic and its Icarus testbench |
| `signoff/` | the sign-off configurations of the filter and of the drawn core, the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings and the script that writes their tables |
| `tests/` | pytest, with the cases and planted faults |
| `doc/` | design review table, design failure notes, the crossings, plots and layout pictures |
