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

RESULTS

## 3. Use

Two commands do everything on a fresh machine with the tools listed below.

| command | what it does |
|---|---|
| `make` | installs the Python packages the project imports, runs the design script, compiles the calibration logic, and simulates the whole filter at the typical corner, printing its figures |
| `make check` | the test command: the same set-up, pytest, then `signoff run` on each configuration in `signoff/` |

The project needs ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 (the packages in `requirements.txt` come from PyPI through the Makefile), and `signoff`, the sign-off tool of this team. `signoff run` judges every row of the specification at the typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. Rows not yet met, and parts not built yet, stand in `signoff/pending`, which CI prints; while it holds any row the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing and calls `make check`.

## 4. Layout of the project

| folder | contents |
|---|---|
| `design/` | the response specification and the design script |
| `cells/` | one block a file, hand-written SPICE; `caps.spice` is generated |
| `benches/` | ngspice testbenches |
| `meas/` | measurement scripts, run after the benches |
| `rtl/`, `tb/` | the calibration logic and its Icarus testbench |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest, with the cases and planted faults |
| `doc/` | design review table and design failure notes |
