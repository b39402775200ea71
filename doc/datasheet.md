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

Every figure below comes from one run, `bash .ci/run` on a clean clone of commit 14aae75 on 25 December 2026 (8 cores). Its `signoff run` ended in SIGNOFF PASS for the filter and for the drawn core. A source of "extracted core" means transistors with the six drawn cells (the OTA, the three integrators' networks, the trim array and the comparator) extracted for capacitance and the bias and clock generator from their schematics; "schematic" means the blocks' SPICE netlists with estimated wire loads; "model" means the real-number model, fitted to block simulations on the extracted core at the same corner and sample. The worst figure is taken over the corners, and over the mismatch samples where the row has them. The margin is the distance from the worst figure to the limit.

| parameter | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| gain at 5 kHz against 1 kHz, minus the design value (-0.091 dB) | within +-0.5 dB | +0.0028 dB | slow | 0.497 dB | extracted core |
| attenuation at 30 kHz | at least 15 dB | 17.17 dB | slow | 2.17 dB | extracted core |
| THD at 5 kHz, 300 mVpp output | at most -50 dBc | -69.81 dBc | slow | 19.8 dB | extracted core |
| phase margin, OTA 1 (integrating and hold loads) | at least 60 deg | 84.5 deg | fast | 24.5 deg | extracted core |
| phase margin, OTA 2 | at least 60 deg | 74.8 deg | fast | 14.8 deg | extracted core |
| phase margin, OTA 3 | at least 60 deg | 76.1 deg | fast | 16.1 deg | extracted core |
| phase margin, VCMI buffer (project row) | at least 60 deg | 90.3 deg | slow | 30.3 deg | extracted core |
| bias start after 1 us and 100 us supply ramps | at most 20 us | 1.94 us | tt | 18.1 us | extracted core |
| trim range upward, code +31 | at least 25 mV | 39.62 mV | slow | 14.62 mV | extracted core |
| trim range downward, code -31 | at least 25 mV | 39.60 mV | slow | 14.60 mV | extracted core |
| worst single trim bit against a fitted LSB, upward and downward (project rows) | at most 10 % | 3.59 %, 3.69 % | fast | 6.3 % | extracted core, block record |
| worst trim step at a major carry, both signs, against one LSB (project row) | within 0.5 LSB | 0.098 LSB | fast | 0.402 LSB | extracted core, block record |
| residual offset after calibration, 30 mismatch samples at each corner, comparator offset and decision noise included | at most 5 mV | 2.37 mV | fast sample 25 | 2.63 mV | model |
| residual offset after power-up, whole circuit with calsar co-simulated, 5 mismatch samples at tt | at most 5 mV | 0.65 mV | tt sample 3 | 4.35 mV | extracted core |
| residual offset after power-up, each corner without mismatch | at most 5 mV | 1.19 mV | fast | 3.81 mV | extracted core |
| comparator offset sigma, 30 samples at tt (project row, drawn core) | at most 1.5 mV | 0.52 mV | tt | 0.98 mV | extracted cell |
| comparator mean offset, the same samples (project row, drawn core) | within +-1 mV | -0.33 mV | tt | 0.67 mV | extracted cell |
| supply power while filtering | at most 180 uW | 108.2 uW | tt | 71.8 uW | extracted core |
| 5 kHz gain, model minus transistors | within +-0.3 dB | -0.0079 dB | slow | 0.292 dB | model, extracted core |
| calibration time from reset release (stretch) | at most 200 cycles | 89 cycles | every corner | 111 cycles | extracted core |
| output noise (stretch), an estimate | at most 150 uVrms | 300 uVrms | fast | missed by 150 uVrms | extracted core, estimate |
| output noise, held at 1.2 times the best figure (project row) | at most 360 uVrms | 300 uVrms | fast | 60 uVrms | extracted core, estimate |
| calsar bench around the model, failed checks | 0 | 0 | | | model |
| calsar outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| calsar route violations, stock OpenROAD flow | 0 | 0 | | | layout of calsar |
| calsar worst setup slack, 5 % derate | at least 0 ns | 2998.9 ns at slow, 2999.4 ns at fast | slow | 2998.9 ns | layout of calsar |
| calsar worst hold slack, 5 % derate | at least 0 ns | 0.370 ns at slow, 0.125 ns at fast | fast | 0.125 ns | layout of calsar |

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

Reset clears the code and asserts CAL. After 26 cycles for the bias and the integrators to settle, the first decision sets the sign, and bits B4 to B0 follow, each kept only while VOUT stays on the same side of VCM. Each bit waits until the steps made so far have settled within 0.1 LSB at the slowest corner (14, 12, 11, 10 and 10 cycles). CAL is then released and DONE asserted, 89 cycles after the reset release. The residual is the comparator's offset plus at most one LSB, on the side of the untrimmed offset, moved by the output noise that each decision sees. VCMI's divider has no bypass, and VCMI comes within 0.1 mV of its level 117, 199 and 64 us after a 0.5 us supply ramp at tt, slow and fast, before the first decision at 287 us (hand runs of the decks that `signoff sim signoff/corlap.toml` wrote, with VCMI saved, on 24 December 2026, outside the run of section 5, bias from its schematic).

The calibration figures of the same run are listed below.

| figure | value | source |
|---|---|---|
| untrimmed output offset, power-up records at tt over 5 mismatch samples | -6.24 to -0.58 mV | extracted core |
| final codes of those records | 0 to +5 | extracted core |
| trim LSB at VOUT, the full range over 31 | 1.278 to 1.324 mV | extracted core |
| design trim LSB, the drawn unit (2.15 fF MIM and 0.34 fF of wiring to TOP) | 1.314 mV | design script |
| trim range | +-39.60 mV or more | extracted core |
| comparator offset sigma and mean over 30 seeds at tt | 0.52 and -0.33 mV | extracted cell |
| residual over 30 samples with decision noise, mean at tt, slow and fast | 0.78, 0.58 and 0.70 mV | model |
| cycles from reset release to DONE | 89 | extracted core |

Each power-up record is read along its own trajectory: every trial bit must step VOUT by its weight within 20 %, every answer must have the sign of VOUT - VCM wherever that exceeds 2 mV, and every keep or drop must follow calsar's rule, or no residual is printed.

## 7. Curves

The curves below are made by `doc/plots.py` from the run named in section 5.

| picture | what it shows | source |
|---|---|---|
| `response.png` | VOUT/VIN sampled once a period: the design script's response, the fitted model at each corner, and the transistors' 5 kHz gain | design script, model, extracted core |
| `calibration.png` | VOUT - VCM at the end of phase 1 during the power-up calibration at tt, mismatch sample 3 (untrimmed -3.48 mV, final code +2) | extracted core |
| `noise.png` | the parts of the noise estimate at each corner | extracted core, estimate |
| `layout_ota.png`, `layout_integ1_sc.png`, `layout_integ2_sc.png`, `layout_integ3_sc.png`, `layout_trim.png`, `layout_comp.png` | the drawn core | layout |

![response](response.png)

![calibration](calibration.png)

![noise](noise.png)

## 8. Drawn core

Six leaf cells are drawn by `layout/core.py` with the kit's PCells and checked in the same run: the OTA, the three integrators' switched-capacitor networks, the trim array and the comparator. Each is clean in the kit's KLayout DRC, matches in LVS and is extracted for capacitance, and every testbench that holds it simulates its extraction.

| cell | contents and matching | area | DRC | LVS | extracted wiring |
|---|---|---|---|---|---|
| `ota` | common-centroid input pair, matched mirror, 5.0 pF Miller capacitor, nulling resistor and 4.4 pF bias-line filter | 12797 um2 | clean | match | 183 fF |
| `integ1_sc` | unit capacitors in common-centroid arrays with dummies, transmission gates, top-plate and input-short switches | 19071 um2 | clean | match | 922 fF |
| `integ2_sc` | the same for the second integrator | 25392 um2 | clean | match | 739 fF |
| `integ3_sc` | the same for the third integrator | 23173 um2 | clean | match | 626 fF |
| `trim` | the 31 units in one 5 x 7 array inside a ring of dummies, B0 at the centre and every other bit in pairs mirrored through it, phase-line and bit switches in rows below | 7412 um2 | clean | match | 526 fF |
| `comp` | input pair in 16 single fingers in common centroid (A B B A B A A B twice) with dummies at the ends, the two 16 x 16 um sampling capacitors side by side among 10 dummies, latch and SR latch mirrored about the centre line with twin nets on mirrored tracks | 31930 um2 | clean | match | 1048 fF |

The core's own configuration, `signoff/core.toml`, holds one row or more on each cell. Its figures from the same run are listed below.

| row | cell | limit | worst | where |
|---|---|---|---|---|
| pm_ota1 | `ota` with `integ1_sc` | at least 60 deg | 84.5 deg | fast |
| pm_ota2 | `ota` with `integ2_sc` | at least 60 deg | 74.8 deg | fast |
| pm_ota3 | `ota` with `integ3_sc` | at least 60 deg | 76.1 deg | fast |
| trim_carry_cell | `trim`, step at every major carry of both signs from a charge bench on the array | within 0.5 LSB | 0.104 LSB | fast |
| comp_sigma | `comp`, offset sigma over 30 seeds | at most 1.5 mV | 0.520 mV | tt |
| comp_mean | `comp`, mean offset over the same seeds | within +-1 mV | -0.333 mV | tt |
| comp_decide | `comp`, decision time at 0.1 mV overdrive | at most 200 ns | 180 ns | slow |
| comp_kick | `comp`, kickback on the differential input | at most 0.2 mV | 0.179 mV | fast |

The trim array's charge bench reads an LSB of 2.49 fF at tt (2.29 and 2.69 fF at fast and slow), against 2.15 fF for the unit MIM alone, because every unit's bottom-plate wiring couples 0.34 fF to TOP. The coupling lies between 0.32 and 0.34 fF a unit for every bit except B1, whose two units carry 0.17 fF more between them, which sets the worst step (code 7 to 8). These figures come from the array's extraction by `signoff extract signoff/core.toml trim` on 24 December 2026. The design script takes this wiring into the unit, so the design LSB is 1.314 mV. On its schematic the comparator reads a sigma of 0.583 mV and a mean of -0.107 mV over the same seeds (`signoff sim signoff/core.toml comp_offset --corner tt --schematic`, 24 December 2026), so layout adds -0.23 mV of mean offset. Its decision takes 114 ns at tt and 180 ns at slow, against 55 and 71 ns on the schematic in hand runs of the comparator bench the same day, because of the wiring of the delay chain and the latch nodes. The latch is reset 260 to 300 ns after the delayed clock. Two planted layout faults are caught in the same run: a via left out between the OUT metal and the integrating capacitor of `integ1_sc` fails its LVS, and a leftover dp track under the comparator's sampling capacitors, which LVS passes, moves the mean offset to -3.61 mV and fails comp_mean.

![ota](layout_ota.png) ![integ1_sc](layout_integ1_sc.png) ![integ2_sc](layout_integ2_sc.png) ![integ3_sc](layout_integ3_sc.png) ![trim](layout_trim.png) ![comp](layout_comp.png)

## 9. Scope of the figures

The six drawn cells are simulated from their extraction, capacitance only. The bias block with its VCMI buffer and the clock generator are still simulated from their schematics with estimated wire loads (5 fF on each inner net). The joins between cells are not extracted: the wires that join each OTA to its network inside the three integrators, and every net between blocks at the top level, which carries an estimated 20 fF. The noise figure is an estimate. The model takes no capacitor mismatch, and its comparator is that of the comparator testbench at the same sample. At each decision the model adds a seeded Gaussian sample of the same corner's noise estimate to VOUT, sized by its own .noise deck. The power-up records carry no noise. The calibration over 300 mismatch samples and the crossings of the corners are recorded outside CI, in `doc/records.md` and `doc/crossings.md`.
