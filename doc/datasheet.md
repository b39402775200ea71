# corlap datasheet

## 1. Description

corlap is a third-order switched-capacitor leapfrog low-pass filter for IHP SG13G2, built from sg13_lv devices. Its response is a 0.1 dB-ripple Chebyshev with an 11 kHz band edge at a 100 kHz clock, designed by the exact LDI method, and it serves as the anti-alias and smoothing stage ahead of a converter. The filter is single-ended around a common-mode voltage (VCM) supplied with the clock and the trim reference (VTRIM). At power-up a SAR sequencer shorts the input, finds the output offset with a StrongARM comparator in six decisions, nulls it through a 6-bit sign-magnitude trim capacitor array on the first integrator, and releases the filter.

## 2. Block diagram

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

Each integrator is a two-stage Miller OTA with parasitic-insensitive branches of cap_cmim units and transmission-gate switches. The bias block is a beta multiplier on a kit rppd resistor with a start-up path, and it also buffers VCMI, half of VCM, for the integrators' summing nodes. The VCMI buffer is a single stage whose bandwidth is set by a 190 pF MOS capacitor on VCMI, and it follows a divider filtered on 60 pF.

## 3. Pins

The pins of the analog top level `corlap` and of the logic `calsar` are listed below.

| pin | block | direction | function |
|---|---|---|---|
| VIN | corlap | input | filter input, around VCM |
| VOUT | corlap | output | filter output, held in phase 1; drives the next stage (2 pF) |
| VCM | corlap | input | common-mode reference, VDD/2 |
| VTRIM | corlap | input | trim reference, 0.9 V |
| CLK | corlap, calsar | input | 100 kHz clock; high is phase 1 |
| CMP | corlap | output | comparator decision, high when VOUT is above VCM |
| TRIM5 to TRIM0 | corlap | input | trim code: TRIM5 the sign (high lowers VOUT), TRIM4 to TRIM0 the magnitude |
| CAL | corlap | input | high holds the input branch on VCM |
| STROBE | corlap | input | comparator strobe, raised at the end of phase 1 |
| VDD, VSS | corlap | supply | 1.08 to 1.32 V |
| rst_n | calsar | input | asynchronous reset, low active; release away from the falling clock edge |
| trim[5:0], cal, strobe | calsar | output | to the pins of the same names |
| done | calsar | output | high once the calibration has released the filter |

## 4. Operating conditions

The conditions below are those over which every figure of section 5 is given.

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 100 kHz, 2 ns edges, 50 % duty |
| VCM | VDD/2 from a 100 ohm source |
| VTRIM | 0.9 V from a 100 ohm source |
| input source | 1 kohm |
| load | 2 pF |
| corners | tt (1.20 V, 27 C); slow (ss, worst-case resistors and capacitors, 1.08 V, -40 C); fast (ff, best-case resistors and capacitors, 1.32 V, 125 C) |

## 5. Performance

Every figure below comes from one run, `bash .ci/run` on a clean clone of commit 12fbf69 on 24 December 2026 (8 cores). Its `signoff run` ended in SIGNOFF PASS for the filter and for the drawn core. A source of "extracted core" means transistors with the OTA and the three integrators' networks (`integ1_sc`, `integ2_sc`, `integ3_sc`) drawn and extracted for capacitance and every other block from its schematic; "schematic" means the blocks' SPICE netlists with estimated wire loads; "model" means the real-number model, fitted to block simulations on the extracted core at the same corner and sample. The worst figure is taken over the corners, and over the mismatch samples where the row has them. The margin is the distance from the worst figure to the limit.

| parameter | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| gain at 5 kHz against 1 kHz, minus the design value (-0.091 dB) | within +-0.5 dB | +0.0032 dB | slow | 0.497 dB | extracted core |
| attenuation at 30 kHz | at least 15 dB | 17.17 dB | slow | 2.17 dB | extracted core |
| THD at 5 kHz, 300 mVpp output | at most -50 dBc | -69.91 dBc | slow | 19.9 dB | extracted core |
| phase margin, OTA 1 (integrating and hold loads) | at least 60 deg | 84.5 deg | fast | 24.5 deg | extracted core |
| phase margin, OTA 2 | at least 60 deg | 74.8 deg | fast | 14.8 deg | extracted core |
| phase margin, OTA 3 | at least 60 deg | 76.2 deg | fast | 16.2 deg | extracted core |
| phase margin, VCMI buffer (project row) | at least 60 deg | 90.3 deg | slow | 30.3 deg | extracted core |
| bias start after 1 us and 100 us supply ramps | at most 20 us | 1.94 us | tt | 18.1 us | extracted core |
| trim range upward, code +31 | at least 25 mV | 34.60 mV | slow | 9.60 mV | extracted core |
| trim range downward, code -31 | at least 25 mV | 34.58 mV | slow | 9.58 mV | extracted core |
| worst single trim bit against a fitted LSB, upward and downward (project rows) | at most 10 % | 0.77 %, 0.80 % | slow | 9.2 % | extracted core, block record |
| worst trim step at a major carry, both signs, against one LSB (project row) | within 0.5 LSB | 0.032 LSB | slow | 0.468 LSB | extracted core, block record |
| residual offset after calibration, 30 mismatch samples at each corner, comparator offset and decision noise included | at most 5 mV | 1.94 mV | fast sample 8 | 3.06 mV | model |
| residual offset after power-up, whole circuit with calsar co-simulated, 5 mismatch samples at tt | at most 5 mV | 1.02 mV | tt sample 3 | 3.98 mV | extracted core |
| residual offset after power-up, each corner without mismatch | at most 5 mV | 0.22 mV | slow | 4.78 mV | extracted core |
| comparator offset sigma, 30 samples at tt (project row) | at most 1.5 mV | 0.58 mV | tt | 0.92 mV | schematic |
| supply power while filtering | at most 180 uW | 108.2 uW | tt | 71.8 uW | extracted core |
| 5 kHz gain, model minus transistors | within +-0.3 dB | -0.0079 dB | slow | 0.292 dB | model, extracted core |
| calibration time from reset release (stretch) | at most 200 cycles | 85 cycles | every corner | 115 cycles | extracted core |
| output noise (stretch), an estimate | at most 150 uVrms | 300 uVrms | fast | missed by 150 uVrms | extracted core, estimate |
| output noise, held at 1.2 times the best figure (project row) | at most 360 uVrms | 300 uVrms | fast | 60 uVrms | extracted core, estimate |
| calsar bench around the model, failed checks | 0 | 0 | | | model |
| calsar outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| calsar route violations, stock OpenROAD flow | 0 | 0 | | | layout of calsar |
| calsar worst setup slack, 5 % derate | at least 0 ns | 2998.8 ns at slow, 2999.4 ns at fast | slow | 2998.8 ns | layout of calsar |
| calsar worst hold slack, 5 % derate | at least 0 ns | 0.391 ns at slow, 0.111 ns at fast | fast | 0.111 ns | layout of calsar |

### 5.1 Noise

The output noise is an estimate from .noise of each held loop and of VCMI, with the capacitors' kT/C, since ngspice has no periodic noise analysis. VCMI's part is taken from its spectrum through the sampled response of the filter, with the two phases' spectra coherent. The table below gives each part at each corner from the run named above, with the law that sets it. A project row holds the total at every corner at or below 360 uVrms, 1.2 times the worst corner's figure, so that a change that brings the noise back fails CI.

| part | law | tt | slow | fast |
|---|---|---|---|---|
| capacitors, kT/C | kT/C of each sampling capacitor, taken to VOUT through the branch gains | 91 uVrms | 77 uVrms | 111 uVrms |
| VCMI, buffer and divider | Nf kT/C of the 190 pF output capacitor and kT/C of the divider's 60 pF filter | 36 uVrms | 31 uVrms | 42 uVrms |
| OTAs, thermal, sampled | Nf kT / (beta Cc) of each loop, Nf about 2 (1 + gm_load / gm_in), Cc = 5.0 pF | 215 uVrms | 229 uVrms | 252 uVrms |
| OTAs, flicker | 1 / (W L) of the input pair and the mirror | 96 uVrms | 84 uVrms | 112 uVrms |
| total | root sum of squares | 255 uVrms | 258 uVrms | 300 uVrms |

The estimate was 446, 435 and 531 uVrms before the VCMI buffer became a single stage on a large capacitor and the OTA's Cc went from 2.2 to 5.0 pF with a 20/1 um pair and a filtered bias line. It still misses the 150 uVrms stretch row at every corner after six recorded attempts (`doc/failures.md`, entries 33 to 35, 52 and 55).

The rest of the way is set by power. For 150 uVrms at fast with this topology, a budget of 80 uVrms of kT/C, 42 of VCMI, 60 of flicker and 104 of OTA thermal noise would take the capacitor arrays 1.9 times larger, the input pairs and mirrors 3.5 times larger in area, and Cc 5.9 times larger (29.5 pF in each OTA, some 59,000 um2 of MIM over the three). The gm of each OTA must then grow by the same 5.9 times to keep the loops settled, and with the input pair already at gm/Id 28 at slow the current grows as much, from about 75 uA to 440 uA for the three OTAs, 530 uW at 1.2 V against the 180 uW limit. The row therefore stays a missed stretch row. This is an estimate by scaling from the figures above, not a simulated design.


## 6. Calibration

Reset clears the code and asserts CAL. After 26 cycles for the bias and the integrators to settle, the first decision sets the sign, and bits B4 to B0 follow, each kept only while VOUT stays on the same side of VCM. Each bit waits until its own code step has settled below 0.1 LSB at the slowest corner (14, 12, 11, 10 and 6 cycles). CAL is then released and DONE asserted, 85 cycles after the reset release. The residual is the comparator's offset plus at most one LSB, on the side of the untrimmed offset, moved by the output noise that each decision sees. VCMI's divider has no bypass, and VCMI comes within 0.1 mV of its level 117, 199 and 64 us after a 0.5 us supply ramp at tt, slow and fast, before the first decision at 287 us (hand runs of the decks that `signoff sim signoff/corlap.toml` wrote, with VCMI saved, on 24 December 2026, outside the run of section 5, bias from its schematic).

The calibration figures of the same run are listed below.

| figure | value | source |
|---|---|---|
| untrimmed output offset, power-up records at tt over 5 mismatch samples | -6.15 to -0.53 mV | extracted core |
| final codes of those records | 0 to +5 | extracted core |
| trim LSB at VOUT, the full range over 31 | 1.115 to 1.127 mV | extracted core |
| trim range | +-34.58 mV or more | extracted core |
| comparator offset sigma | 0.58 mV | schematic |
| residual over 30 samples with decision noise, mean at tt, slow and fast | 0.64, 0.57 and 0.64 mV | model |
| cycles from reset release to DONE | 85 | extracted core |

Each power-up record is read along its own trajectory: every trial bit must step VOUT by its weight within 20 %, every answer must have the sign of VOUT - VCM wherever that exceeds 2 mV, and every keep or drop must follow calsar's rule, or no residual is printed.

## 7. Curves

The curves below are made by `doc/plots.py` from the run named in section 5.

| picture | what it shows | source |
|---|---|---|
| `response.png` | VOUT/VIN sampled once a period: the design script's response, the fitted model at each corner, and the transistors' 5 kHz gain | design script, model, extracted core |
| `calibration.png` | VOUT - VCM at the end of phase 1 during the power-up calibration at tt, mismatch sample 3 (untrimmed -3.41 mV, final code +2) | extracted core |
| `noise.png` | the parts of the noise estimate at each corner | extracted core, estimate |
| `layout_ota.png`, `layout_integ1_sc.png`, `layout_integ2_sc.png`, `layout_integ3_sc.png` | the drawn core | layout |

![response](response.png)

![calibration](calibration.png)

![noise](noise.png)

## 8. Drawn core

The OTA and the three integrators' switched-capacitor networks are drawn by `layout/core.py` with the kit's PCells and checked in the same run.

| cell | contents | area | DRC | LVS | extracted wiring |
|---|---|---|---|---|---|
| `ota` | common-centroid input pair, matched mirror, 5.0 pF Miller capacitor, nulling resistor and 4.4 pF bias-line filter | 12797 um2 | clean | match | 183 fF |
| `integ1_sc` | unit capacitors in common-centroid arrays with dummies, transmission gates, top-plate and input-short switches | 19071 um2 | clean | match | 922 fF |
| `integ2_sc` | the same for the second integrator | 25392 um2 | clean | match | 739 fF |
| `integ3_sc` | the same for the third integrator | 23173 um2 | clean | match | 626 fF |

The core's own configuration holds each OTA's phase margin on its own network with the drawn OTA, at worst 84.5, 74.8 and 76.2 deg at fast for OTAs 1, 2 and 3, and a via left out between the OUT metal and the integrating capacitor of `integ1_sc` fails its LVS.

![ota](layout_ota.png) ![integ1_sc](layout_integ1_sc.png) ![integ2_sc](layout_integ2_sc.png) ![integ3_sc](layout_integ3_sc.png)

## 9. Scope of the figures

The wires that join each OTA to its network inside the three integrators are not extracted. The bias block, the clock generator, the trim array, the comparator and the switches outside the networks are simulated from their schematics with estimated wire loads (5 fF on each inner net, 20 fF on each net between blocks). The noise figure is an estimate. The model takes no capacitor mismatch, and its comparator is that of the comparator testbench at the same sample. At each decision the model adds a seeded Gaussian sample of the same corner's noise estimate to VOUT, sized by its own .noise deck. The power-up records carry no noise. The calibration over 300 mismatch samples and the crossings of the corners are recorded outside CI, in `doc/records.md` and `doc/crossings.md`.
