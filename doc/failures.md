# Design failures

Each entry gives what failed, its cause and its fix, in the order met.

## 1. VCMI from a plain divider moved the response

A prototype run of the whole filter, with every switch and capacitor as built and the OTAs, bias and clocks as throwaway behavioural stand-ins (tt, 120 clock periods), gave 17.20 dB of attenuation at 30 kHz with an ideal VCMI. With VCMI from a 500 kohm / 500 kohm divider on VCM and 20 pF of decoupling, as the plan drew it, VCMI rippled 8.2 mVpp and the attenuation fell to 12.27 dB, under the specification's 15 dB.

Cause: every branch capacitor moves its charge C (Vk - VCM) through VCMI once a period, about 1.5 uS times the signal in all, and VCMI is every OTA's reference, so the divider's impedance closes an extra loop around the filter.

Fix: VCMI is buffered in the bias block.

## 2. OTA mirror out of saturation at fast

The first OTA (mirror 1.5/8 um, second stage 8/0.5 um) left the mirror's output device 204 mV out of saturation at fast, and the pair in triode, with OUT at 0.41 V (ota_op, fast).

Cause: the mirror's VDSAT in strong inversion was 0.44 V at 125 C, while the second stage's VGS, which sets the mirror's drain, was only 0.24 V.

Fix: a mirror in moderate inversion and a longer second-stage device, so that the two VGS track over temperature.

## 3. OTA open-loop gain under 60 dB

A0 was 58.3 dB at tt, 59.5 dB at slow and 56.1 dB at fast (ota_ac).

Cause: the NMOS intrinsic gain of the kit is low (gm/gds about 21 at 0.5 um), and the second stage's output conductance set the gain.

Fix: the second stage at 8/2 um, later 8/3 um, with its PMOS load at 2 um.

## 4. Mirror pole too low after the gain fix

The next attempt (mirror 6/10 um, Cc 2.5 pF) gave A0 59.7 dB at fast, a 0.96 MHz crossover for OTA 1 at slow and 59.6 degrees for OTA 2 in hold at fast (ota_ac).

Cause: the 6/10 um mirror put 0.46 pF on its gate and its pole near 5 MHz, and the Miller capacitor was larger than the slow crossover needed.

Fix: mirror 4/8 um, second stage 8/3 um at 8 times the bias, Cc 2.2 pF and a 20 kohm nulling resistor of rppd, which put the zero in the left half plane near 5 MHz.

## 5. OTA offset near its budget

With a 3/6 um mirror the offset sigma was 1.28 mV over 30 seeds (ota_op, tt), inside the 1.5 mV budget with little room.

Cause: the mirror's gm/Id against the pair's.

Fix: the 4/8 um mirror, 1.14 mV over 100 seeds.

## 6. Gate current moved the loops off their DC point

With the plan's 1 Gohm DC resistors, OUT of the held loops sat 53 mV below VCM at tt and at 0.12 V at fast (ota_ac).

Cause: gate current into the summing node from the top-plate switches, whose gates sit at VDD, and from the input pair, about 0.5 nA in all at fast.

Fix: 10 Mohm, which puts the DC zero near 4 kHz, three decades below crossover. The stab bench still prints every OUT level and withholds the margins when one is more than 50 mV from VCM.

## 7. Bias current out of its window, first two attempts

An NMOS weak-inversion pair with plain mirrors at 2 um gave 0.60 and 1.65 times the typical current at slow and fast, with outputs 25 % above the diode current (bias_op). A cascoded core with cascode gates biased from the core gave 0.68 and 1.99.

Cause: the output conductance of the halo-implanted devices (still 20 % per 0.4 V at 10 um), one 80 um finger ratioed against 5 um fingers, and, in the second attempt, cascodes in triode at fast, where the NMOS weak-inversion VGS is only 0.12 V.

Fix: a PMOS weak-inversion pair, self-cascodes on every core and output device, and ratios set by finger count with equal fingers. The current is 0.706 and 1.476 times typical at slow and fast. The plan's window is 0.7 to 1.45; T/R alone gives 0.714 and 1.444, so the fast figure stays 2 % over that budget, which is the plan's and not a limit of the specification.

## 8. Start-up devices drew too much

A single 0.15/40 um pull-down drew 0.6 uA against the sense current, and a single 0.3/2 um kick device leaked 44 nA into the core at fast (bias_op).

Cause: short, single devices.

Fix: stacked long devices, 0.1 uA and 5 nA.

## 9. VCMI buffer margin and offset

The first VCMI buffer (3 uA tail, 5.2 kohm nulling resistor) had 51 to 56 degrees of margin, 38 to 44 with 10 pF more load, and VCMI's offset sigma was 2.44 mV over mismatch seeds.

Cause: the tail current against the Miller and load capacitors, and small input and load devices.

Fix: a 1.2 uA tail, a 20 kohm nulling resistor, 40/2 um input devices and 4/4 um loads, giving 71 to 77 degrees and 1.56 mV.

## 10. Transmission-gate hold droop at fast

A 1 pF capacitor held behind an off 8/8 um transmission gate droops 4.6 mV in 5 us at fast (tg_ron), against the plan's 0.1 mV.

Cause: the PMOS drain-to-well junctions leak about 0.1 nA per um of width at 125 C, 25 times the NMOS leakage.

Fix: none. A 0.15 um PMOS meets the droop but not the on-resistance. The budget does not bind in this filter, because every bottom plate is held by a closed switch on VCM or on a driven node in both phases, and floats only for the non-overlap of 21 to 58 ns.

## 11. Operating points of the clocked benches

The clkgen bench and the whole-filter benches stopped with 'timestep too small' at their operating point.

Cause: the cross-coupled phases of the clock generator have no unique DC state.

Fix: the benches ramp supplies and references up from zero, and the circuit powers up in the transient.

## 12. Trim range 16 % short

The first trim array gave 29.7 mV of range each way at tt against 35.3 mV by design (trim, tt).

Cause: each bottom plate was driven by an inverter that followed the delayed phase, so it dropped to VSS 10 ns after the top plate was released and while the top plate floated. With little parasitic on the top plate, the top swung to -0.38 V, which turned on the open NMOS switch to the summing node (gate at 0 V) and drew charge out of it after the phase had ended.

Fix: each bottom plate reaches VTRIM or VSS through a switch that closes only in a delayed phase, and floats in the non-overlap, as the integrators' branches do.

## 13. Comparator systematic offset from its latch

The first comparator had a 3.4 mV systematic offset at tt (comp).

Cause: a NOR SR latch sat directly on the StrongARM's outputs, so their load depended on the last decision.

Fix: inverters on both outputs, then a NAND SR latch.

## 14. Comparator disturbed its inputs at reconnection

The input rose 2.3 mV when the sampling switches closed again, and the kickback was 0.74 mV, then 0.27 mV after a first fix, and 0.23 mV at fast after a second (comp).

Cause: the floating tail left the input gates about 100 mV high; switch gate edges of 0.1 ns fed through into the 100 ohm reference; the NMOS and PMOS halves of the switches turned off in sequence; and at fast, gate leakage moved the sampling capacitors while the latch stayed fired through the strobe.

Fix: the tail is pulled to VSS in reset, the switch gates have weak drivers, the NMOS half is narrower than the PMOS, and a self-timed pulse fires the latch for about 0.3 us only. The kickback is 0.11 mV or less at every corner.

## 15. Comparator offset sigma over budget

The first sizes gave 1.37 mV of offset sigma at tt and the second 1.12 mV at fast, over 30 seeds (comp).

Cause: the strong tail left the NMOS latch pair in strong inversion (1.07 mV of the first figure), the reset devices were released on the edge that turned the tail on (0.67 mV), and at ff and 125 C the NMOS pair engaged early.

Fix: a separate reset release, a weak tail, a 32/1 um input pair and a 1/4 um NMOS latch pair, giving 0.58 mV at tt, 0.56 at slow and 0.62 at fast.

## 16. Logic clocked twice per cycle through its bridge

In the first co-simulation calsar finished in 46 cycles with code -31 (cal_loop).

Cause: the analog-to-digital bridge had a band of unknown levels between its two thresholds, and each pass through it read as two clock edges.

Fix: one threshold at VDD/2 on every input bridge.

## 17. Comparator latch metastable from a full-supply start

A comparator run started at full supply stopped with 'timestep too small' at 11 ns.

Cause: the operating point left the SR latch metastable.

Fix: the comparator bench sets the latch with a .nodeset; the whole-circuit benches ramp their supplies from zero.

## 18. Trim windows too short to settle

The first trim records read codes whose output had not settled to 0.05 mV by the end of their window: code zero after 20 and 30 periods, +31 after 19, and the single bits after 12 to 21 (trim, trimbits, tt).

Cause: a code step rings at the slowest pole (0.70 a period) with an overshoot near 1.5 times the step and shows two periods late; the power-up transient before code zero starts near 0.5 V. The windows had been sized for a plain decay of the step alone.

Fix: windows of 1.5 + ln(0.02 mV / (1.5 x 1.14 S)) / ln 0.70 periods, rounded up, for a step of S mV, and 40 periods before code zero, generated by `benches/codes.py`. The single bits were first split by sign into two benches; entry 21 merges them again.

## 19. Looser tolerance stopped the whole-filter transient

With reltol at 1e-3 the tones record ran 1.7 times faster, but stopped at 1.02 ms with 'timestep too small' at VTRIM (tones, tt, hand run).

Cause: the stiff edges of the clock phases and the switched charge.

Fix: gear integration at reltol 1e-4 stays, as the kit's notes advise. A whole-filter period costs 5.4 s at tt with no other run on the machine.

## 20. Record times printed equal after 1 ms

The tones record at tt stopped its measurement with 'time does not increase' (tones, tt, hand run).

Cause: wrdata prints eight significant digits by default, so two time steps less than 10 ps apart after 1 ms print as the same time.

Fix: every whole-filter deck sets numdgt to 12 before it writes its record.

## 21. Whole-filter records over the CPU budget

The first whole `make check` took 278 CPU-minutes (39 minutes on 8 cores), over the 200 allowed (CI run, all benches).

Cause: gear integration cost 7.1 to 7.8 s a clock period, and each corner ran three trim records (range, positive bits, negative bits), each with its own 40-period start: 336 periods a corner.

Fix: trapezoidal integration with reltol 1e-4 and trtol 20 (3.2 s a period at tt in hand runs, 8 runs at once; entry 19's 'gear stays' is superseded), and one trim record a corner holding the range and the single bits of both signs in 258 periods. Hand runs at tt, slow and fast gave the same trim figures as gear to 0.02 mV. A tones record at tt gave g5k 0.00702 dB and att30k 17.199 dB, its held samples 0.074 mV lower on average than with gear, an offset that the gain figures cancel; the THD record was not compared with gear. None stopped on 'timestep too small'. Trapezoidal at reltol 3e-4 ran twice as fast again but its held samples jittered by 0.05 mV, so code zero of the trim record never read as settled; it was dropped.

The power-up record still cost about 1000 s, 8.8 s a period, in the first run with these options (2119 s of wall time and about 221 CPU-minutes, summed from the start and end of each simulation since its own CPU count failed, entry 22): three times the time points of the same filter without the logic, crowded at the clock edges. Its log says why: ngspice sets trtol to 1 for the whole circuit when it holds XSPICE devices. Setting it back with xtrtol looked safe over 30 periods at fast, against a run at trtol 1 and reltol 2e-5 (288 s): the held output moved by 0.002 mV at trtol 1 (210 s), 0.03 mV at 7 (157 s), 0.04 mV at 14 (126 s) and 0.12 mV at 20 (104 s). But the whole records at trtol 14 failed once the logic ran (CI run): Icarus reported 'time reversal' at clock edges in six of eight records, and two stopped on 'timestep too small'; a longer output delay of the co-simulation (1 ns) still stopped two of four on 'timestep too small'. The co-simulation cannot step back when ngspice rejects a time step, which trtol 1 keeps rare.

Fix: the power-up deck keeps trtol 1 and runs at reltol 3e-4 (184 s for the 30 periods, 0.005 mV from the reference; reltol 6e-4 and 1e-3 took fewer points but no less time). Against that first run the five mismatch records moved by 0.001 mV or less and took 760 to 800 s instead of about 1000 (CI run, killed early as below). A 1 us step ceiling for the filter records, in place of the 100 ns print step, was tried in the same run and dropped: it saved 9 % of the trim record, but THD at fast read -62.8 dBc against -70.9 to -88.5 before, and the trim record at fast stopped on 'the output at code -2 has not settled'. KLU was 30 % slower than the default solver on the power-up deck.

## 22. CI printed zero CPU time

The run after entry 21's first fix printed 0m0.000s of CPU time for `make check`, which took 2119 s of wall time (CI run).

Cause: `times` ran inside a pipe, in a subshell that had no children of its own.

Fix: `.ci/run` runs `make check` under bash's `time`, which counts every process waited for below it.

## 23. Figures that a dead filter would pass

Reading the benches again showed three figures that a dead or idle filter would meet: the power-up residual (an output stuck at VCM reads 0 mV), the attenuation at 30 kHz (a filter that passes nothing attenuates everything) and the supply power (a filter without bias draws little). No run failed this way; the benches simply could not tell.

Cause: each bench judged its own figure and nothing else of the record.

Fix: the power-up measurement withholds its figures unless the held output moved 9 mV or more during calibration, half of B4's trial step (19.7 to 20.5 mV in the eight records of the CI run on a6ca8ae); the tones measurement withholds both figures unless the gain at 1 kHz is within 1 dB of unity (-0.025 to -0.031 dB in that run); the power bench prints the power only when the output carries at least 0.1 Vpp of its 0.2 Vpp tone. The noise estimate, a stretch row, still has no such check.

## 24. Start-up time that a dead bias passed

The startup record ended 20 us after the 100 us ramp and averaged its settled current over the last 5 us, so the slow ramp could never read more than 20 us, and a bias that never started read its own leakage, whose last 90 % crossing lay inside the ramp, as 0 us.

Cause: a record sized for the 1 us ramp, and no check that the bias ran.

Fix: the record runs to 160 us, 60 us past the slow ramp, and the start time is printed only when both settled currents lie within 0.5 to 2 times the typical 2.000 uA, the two ramps settle within 5 % of each other and VCMI lies within 10 mV of VCM/2 after both. The start times are 1.76 us at tt, 1.77 at slow and 1.57 at fast (`signoff sim signoff/corlap.toml startup`, 2026-12-23, schematic). The planted fault `startup_cut` (the upper kick device's drain on ngate) leaves no start time at tt (0.56 nA settled, VCMI 254 mV under VCM/2) or slow (17 and 26 pA, 245 mV under). At fast (125 C) the core started without its start-up path in 1.60 us, so the fault is caught at tt and slow only.

## 25. VCMI buffer margin on its switched load

With its loop broken by Middlebrook's method on the phase-1 load (its decoupling, the top plates of integrators 1 and 3 and the trim array through their switches, and the three OTA inputs), the VCMI buffer had 60.0 deg of margin at tt, 63.8 at slow and 56.1 at fast, under the 60 deg row. On the phase-2 load (integrator 2's top plates) it had 67.0, 70.1 and 63.0 (stab, signoff sim, 2026-12-23, schematic). The 71 to 77 deg of entry 9 came from no bench kept in the project.

Cause: the second stage's 155 uS (tt) into about 20 pF in phase 1 puts the output pole near 1.2 MHz, next to the 0.87 to 1.0 MHz crossover, and the 20 kohm nulling resistor put the Miller zero near 5 MHz, too high to help.

Fix: the nulling resistor alone was lengthened, which moves the zero down without changing the currents or the capacitors. The phase-1 margins at tt, slow and fast were 63.8, 67.7 and 59.7 deg at 26 kohm (100 um), 68.6, 72.7 and 64.2 at 34 kohm (130 um), 73.0, 77.4 and 68.4 at 42 kohm (160 um) and 78.4, 83.2 and 73.5 at 52 kohm (200 um) (hand runs of the stab bench's VCMI loops). 42 kohm was taken, which keeps the zero near 2 MHz, above the crossover. At fast the loop then has a single 0 dB crossing and 36 dB of gain margin, and a break at the feedback gate with voltage injection alone gives a margin within 0.6 deg of Middlebrook's. The charge-step test of bias_op at tt settles to 0.0013 mV (0.0016 before) with an 88.0 mV peak (84.7 before), and the power at tt is unchanged at 102.3 uW. The resistor adds noise above the crossover: VCMI's noise from 1 Hz to 100 MHz rose from 110.5 to 114.5 uVrms at tt, with the noise to 50 kHz unchanged at 27.0 uVrms.

## 26. Capacitor rounding moved the response

The design script rounded whole units against the smallest capacitor of each integrator, within 0.6 %, and printed the poles of the exact design. Read back through the branch equations, the capacitors it wrote gave 0.106 dB of ripple and a band edge 0.45 % high (11049.6 Hz) for the 0.1 dB specification, with c21/c2i 0.75 % off its ratio. The same rounding gave 0.517 dB of ripple for a 0.5 dB specification at a 9 kHz edge (design script on test specifications, no simulation).

Cause: a ratio's error is set by the branch and the integrating capacitor it is divided by, and both were rounded on their own against a third capacitor.

Fix: the smallest capacitor of each integrator stays whole units and sets the scale, the integrating capacitor follows from it and each branch from the integrating capacitor as built. An array whose whole units miss their ratio by more than 0.01 % trades one unit for a near-square cell of half to one and a half units, with sides on the 5 nm grid. The script refuses a design with any ratio more than 0.1 % off, and prints the poles, ripple and band edge of the capacitors it writes beside the targets: 0.09999 dB and 10999.9 Hz for this specification, every ratio within 0.005 %. The tones bench at tt then gave a gain error of 0.0068 dB at 5 kHz and 17.22 dB at 30 kHz (`signoff sim signoff/corlap.toml tones --corner tt`, 2026-12-23, schematic).

## 27. Main rows that an idle calibration passed

The untrimmed offsets of the five mismatch seeds (-3.9 to +1.3 mV) and of the three corners all lay inside the 5 mV limit, so main_tt and main_corners would have passed with the code stuck at zero. The check of entry 23 only asked that the output move during calibration.

Cause: the figure was the output after release, which a calibration that does nothing leaves inside the limit.

Fix: the power-up record saves CMP, and its measurement follows the six decisions (held offset, answer, code on trial). It prints no residual unless each step, answer, keep or drop and the final code agree with calsar's rule, within 20 % of each trial bit's weight and 2 mV of answer sense. The record at tt, mismatch sample 4, shows why the sense window is needed: at -0.72 mV the comparator answered high, its own offset, and the calibration ended at code +1 and 1.80 mV (powerup, tt, 2026-12-23).

## 28. Calibration waits from an assumed ring

calsar waited 32 cycles and then 16, 13, 11, 9 and 7, sized for a plain decay at the slowest pole. Entry 18 had described the code step as overshooting by about 1.5 times, which would have left 0.16 to 0.25 LSB at the decisions.

Cause: neither figure had been read from a record. The code steps of the trim record at the slow corner (CI run on d382a2b) show two periods of delay, an 8.4 % overshoot and a ring that falls to 0.8 % after 12 periods. Waits sized from that response (14, 11, 11, 7 and 7 cycles) then failed the power-up check at tt, mismatch sample 4: the trial of B0 moved the output 0.86 mV instead of 1.13 mV (powerup, tt, 2026-12-23). In the power-up record the code changes at the start of phase 1, not in its middle as in the trim record, and an upward step shows one period earlier and overshoots by 12 %. The B1 and B0 decisions each kept about 0.1 LSB of ring, and their difference, which the check reads, was 0.24 LSB off.

Fix: the waits come from the B4 steps of the power-up records at tt (six records) and slow (mismatch sample 2), the worst of them at each period. Each wait is the shortest that leaves the steps made so far, summed at their worst signs, within 0.1 LSB at its decision: 14, 12, 11, 10 and 6 cycles. The trial of B0 is then read within 0.15 LSB, inside the check's 20 %. Waits to 0.05 LSB (16, 14, 12, 11 and 10) passed at tt, slow and fast too but cost ten periods in each of the eight power-up records. The power-up transient stays more than 0.1 LSB off its final value for 23 periods after reset at fast, so 26 cycles come first. Done follows reset by 85 cycles, and the power-up record is 98 periods long.

## 29. Comparator offset over 30 seeds too dear, one seed stopped

Thirty seeds of the comparator bench at tt cost 26 CPU-minutes, mostly its decision and kickback runs, and seed 20 stopped on 'timestep too small' at the strobe under the project's trapezoidal integration (comp, tt, 2026-12-23).

Cause: the bench times the decision and the kickback with two 17 us records, which the offset does not need, and its 1 ns step ceiling forced 1500 points a run. Seed 20 passed under gear at 20 s a run.

Fix: a bench of its own for the offset, sharing the circuit with the comparator bench: 12 halvings of +-20 mV to 10 uV (later 10 halvings to 40 uV), each run ending 0.2 us after the strobe, with a 10 ns step ceiling. Seed 20 then reads -1.147 mV against -1.138 mV under gear with the old runs, and the 30 seeds cost 3.1 CPU-minutes (sigma 0.576 mV).

## 30. Co-simulation stopped on a step taken back

The power-up record at slow, mismatch sample 2, run outside CI, printed 'time reversal' from the Icarus shim at four decisions, which voids the run (powerup, slow, 2026-12-23).

Cause: after a rejected step, ngspice took time back by 1.7 ps, more than the 1 ps precision of calsar's timescale, and the shim refuses to go back more than one tick. Entry 21's trial of xtrtol failed the same way, since a larger trtol rejects more steps.

Fix: calsar keeps whole nanoseconds (timescale 1ns / 1ns), so a take-back under 1 ns passes. A hand run of the same record then gave no reversal at trtol 1 (626 s). With xtrtol 7 it ran in 419 s, with the same answers and final code and held offsets within 0.04 mV, but the same setting then stopped the record at tt on 'timestep too small' at node vcm, 90 ns after a rising clock edge. Hand runs of that record stopped the same way with xtrtol 2, and with gear at xtrtol 20; gear at xtrtol 7 finished but took 641 s, no faster than trtol 1. The power-up deck stays at trtol 1.

## 31. Stab lost its operating point at slow with the extracted OTA

Once `ota` and `integ1_sc` were simulated from their extraction, the stab bench at slow printed no margin: every OTA output sat 0.17 to 0.45 V off VCM (0.155 V for OTA 1 integrating, against 0.54 V), because the operating point failed gmin and source stepping and fell back to a transient one, which had not settled through the 10 Mohm DC-setting resistors. The same bench at tt and fast converged, and the core configuration's smaller deck converged at every corner.

Cause: Magic gives the body of the nulling resistor (rppd) a node of its own, reached only by parasitic capacitors, which the sign-off ties to ground through 1 Pohm. With that node the operating point at slow converged or failed depending on small changes of the layout. A tie of 1 Tohm on that node alone made it converge; 1 Tohm from every node (ngspice's rshunt) did for one version of the capacitor array and not for the next.

Fix: the stab decks give the operating point a starting point, each OTA output on VCM and each summing node on VCMI (`.nodeset` in the loops they share). The operating point then converges at every corner to the solution of the hand run with the 1 Tohm tie (OTA 1's output 0.5409 V at slow), and the margins at slow are 91.5, 85.3 and 84.6 deg for OTAs 1 to 3 (`signoff sim signoff/corlap.toml stab --corner slow`, 2026-12-24, OTA and first-integrator network extracted).

## 32. Noise estimate carried bench noise and missed VCMI

The first noise estimate read 419, 463 and 484 uVrms at tt, slow and fast against the stretch row's 150 uVrms, with the OTAs at 409 uVrms of it at tt. It could not guide the design.

Cause: each held loop's .noise total counted the bench's 10 Mohm DC-setting resistors and the switches' thermal noise, which the kT/C part counts again, and the bench held VCMI ideal, so VCMI's own noise was missing. Listing the noise by source showed a further trap: the kit's compiled MOS models print a total for each device that is not the sum of that device's sources (up to twice it), while the sources add to the run's total to ten digits.

Fix: the bench resistors carry `noisy=0`, and the noise deck writes every source of each run to a file of the run folder. The OTA part sums the sources of the OTA's own devices, flicker and thermal apart. VCMI is a part of its own: the loops' two bias blocks each carry the top plates that hang on VCMI at the end of one phase, and their VCMI noise reaches VOUT through the branch equations as two uncorrelated samples a period. The estimate is withheld unless every OTA output sits within 50 mV of VCM, both VCMI copies within 50 mV of VCM/2, every loop's OTA noise is above 40 uVrms (a loop with an unbiased OTA read 26 uVrms) and the rhigh divider makes noise at VCMI. Two extra bias blocks for VCMI broke the operating point at slow (every gmin and source step failed), so the loops' own bias blocks carry the VCMI loads.

The clean estimate, on the schematic, from `signoff sim signoff/corlap.toml noise --corner tt|slow|fast` on 23 December 2026, is listed below in uVrms.

| corner | kT/C | VCMI | OTA thermal | OTA flicker | total |
|---|---|---|---|---|---|
| tt | 91.4 | 280.3 | 325.4 | 108.1 | 452.2 |
| slow | 76.8 | 237.6 | 378.4 | 94.6 | 463.1 |
| fast | 111.0 | 340.5 | 383.2 | 127.5 | 539.8 |

VCMI is 96 uVrms at VCMI at tt, not the 32 uVrms of its divider on 4 pF alone: the divider gives 31 uVrms and the buffer's pair, loads and bias the rest, 64 uVrms of the 96 lying between 100 kHz and 10 MHz. The bias block's own noise on the OTAs' bias lines (40 to 130 uVrms at the loop outputs at tt) lies outside every part.

## 33. Noise attempt 1: Miller capacitor tripled

The clean estimate of entry 32 missed the noise stretch row by three times. The first attempt tripled the OTA's Miller capacitor from 2.2 to 6.6 pF (66.3 um square, and 66.2 um in the tt runs of the stab and noise benches) and changed nothing else. The estimate fell by only 33 to 44 uVrms, as listed below.

Cause: the input pair's share fell as 1/sqrt(Cc), but the mirror's diode (multiplied by 8 into the second stage), the nulling resistor and the second stage, which Cc does not divide, then made half of each loop's OTA noise. VCMI stayed at 280 uVrms at tt.

Fix: none kept. The next attempt went after those sources. The figures below are from `signoff sim signoff/corlap.toml BENCH --corner C` on 23 December 2026, on the schematic.

| bench | tt | slow | fast |
|---|---|---|---|
| noise vn_uvrms (kT/C, VCMI, OTA thermal, OTA flicker) | 419.1 (91.4, 280.3, 278.9, 104.6) | 444.2 (76.8, 237.6, 355.9, 91.6) | 496.1 (111.0, 340.5, 320.2, 124.1) |
| stab pm_ota1, pm_ota2, pm_ota3 (deg) | 98.4, 100.4, 96.2 | 100.8, 102.9, 99.5 | 96.1, 98.2, 92.8 |
| stab integrating crossover of OTA 1 (MHz) | 0.47 | 0.40 | 0.55 |
| tones gain_5k error (dB), atten_30k (dB) | 0.0125, 17.11 | 0.0148, 17.07 | |
| trim up, down (mV), bit errors up, down (%) | | 35.01, 35.01, 0.41, 0.95 | |

THD at slow and power at tt were not run for this attempt, since Cc moves no supply current.

## 34. Noise attempt 2: Cc doubled, pair doubled, bias line filtered

The second attempt took Cc to 4.4 pF (54.1 um square), doubled the input pair to 20/2 um (ng=4) against flicker noise, and put 5 pF from the OTA's bias line to VDD, which rolls the mirror's diode noise off above about 0.6 MHz. The diode's share fell from 56 to 13 uVrms and the flicker part from 108 to 74 uVrms at tt, but the wider pair raised the crossover to 0.89 MHz at tt and the estimate still read 410 to 479 uVrms.

Cause: the nulling resistor and the second stage reach the output in proportion to the pair's gm over Cc, which the wider pair had raised.

Fix: none kept alone. The third attempt lowered the tail current. The figures, from the same command on 23 and 24 December 2026 in a copy of the tree, on the schematic, are listed below.

| bench | tt | slow | fast |
|---|---|---|---|
| noise vn_uvrms (kT/C, VCMI, OTA thermal, OTA flicker) | 410.6 (91.4, 280.4, 275.9, 74.1) | 443.5 (76.8, 237.7, 360.6, 65.6) | 478.6 (111.0, 340.5, 305.6, 86.2) |
| stab pm_ota1, pm_ota2, pm_ota3 (deg) | 96.6, 96.1, 90.8 | 100.7, 102.3, 96.7 | 92.9, 89.2, 85.5 |
| tones gain_5k error (dB), atten_30k (dB) | 0.0087, 17.16 | 0.0098, 17.13 | |
| thd_5k (dBc) | | -70.68 | |
| power (uW) | 102.39 | | |
| trim up, down (mV), bit errors up, down (%) | | 35.03, 35.02, 0.38, 0.48 | |

## 35. Noise attempt 3: tail current cut, nulling resistor shortened

The third attempt kept attempt 2's Cc, pair and bias line filter, cut the tail mirror from 1 : 3 to 1 : 2 (4 uA at tt) and shortened the nulling resistor from 38 to 25 um, about twice 1/gm6. The crossover fell to 0.55 MHz integrating at slow and the estimate to 399, 427 and 469 uVrms, the best of the three and still 2.7 to 3.1 times the row. The OTA sources that Cc does not divide (the nulling resistor, the second stage and its current source) and VCMI's buffer remain the largest parts. The kT/C part alone is 77 to 111 uVrms.

Cause: at this Cc each loop's OTA noise is 97 to 162 uVrms at tt, shared about equally by the pair and the second stage. A further halving of the OTA part would take several times the Cc and more supply current, and VCMI alone (238 to 341 uVrms) is above the row at every corner.

Fix: none taken. This OTA lowers the estimate by 12 % and the supply by 7 %, but its slew (0.64 V/us at slow) and crossover fall below the plan's budgets, its MIM grows by 14,500 um2 over the three OTAs, and the drawn core would have to be drawn again, while the row stays missed by VCMI's part alone. The OTA stays as drawn (2.2 pF), the row stays a missed stretch row in `signoff/pending`, and this attempt is the starting point once VCMI's noise comes down. With it, halving Cc no longer failed pm_ota3 (63.5 to 77.0 degrees), so the Miller fault would have to draw Cc at a quarter of its area. The figures, from `signoff sim signoff/corlap.toml BENCH --corner C` on 24 December 2026, on the schematic, are listed below. The Miller fault's line is the stab bench on a copy of the tree with the fault's patch applied.

| bench | tt | slow | fast |
|---|---|---|---|
| noise vn_uvrms (kT/C, VCMI, OTA thermal, OTA flicker) | 398.6 (91.4, 280.4, 257.7, 73.7) | 427.3 (76.8, 237.7, 340.5, 65.0) | 468.6 (111.0, 340.5, 289.7, 85.7) |
| stab pm_ota1, pm_ota2, pm_ota3 (deg) | 88.0, 82.6, 82.6 | 90.9, 86.5, 86.8 | 85.3, 77.4, 78.6 |
| stab integrating crossover of OTA 1 (MHz) | 0.65 | 0.55 | 0.76 |
| stab with the Miller fault, pm_ota3 (deg) | 50.5 | 63.5 | 43.6 |
| tones gain_5k error (dB), atten_30k (dB) | 0.0101, 17.13 | 0.0117, 17.10 | |
| thd_5k (dBc) | | -70.79 | |
| power (uW) | 95.23 | | |
| trim up, down (mV), bit errors up, down (%) | | 35.03, 35.03, 0.39, 0.95 | |

VCMI's part was also tried in copies of the tree with a larger bias block, with this OTA, on 24 December 2026. The results are listed below in uVrms of VCMI's part (estimate total in parentheses), with the bias_op bench's VCMI step residual (step_settle_mv), which was 0.0016, 0.0035 and 0.0002 mV at tt, slow and fast as built.

| change in the bias block | tt | slow | fast | step residual tt, slow (mV) |
|---|---|---|---|---|
| divider capacitor 4 to 16 pF, buffer Miller capacitor 2.4 to 9.6 pF | 211.2 (353.3) | 182.1 (399.0) | 252.8 (409.3) | 0.27, 2.98 |
| the same and decoupling 9.6 to 19 pF | 191.7 (342.0) | | 228.7 (394.8) | 0.27, not run |
| divider capacitor 4 to 16 pF and decoupling 9.6 to 19 pF | 253.3 (380.0) | | | 0.25, 2.82 |

The larger step residual comes with the 16 pF divider capacitor in both variants, and VCMI then sits 2.3 to 2.5 mV low at slow, which suggests that the divider's 5 to 7 us time constant is still settling in that bench, but this was not checked further. None of these changes is made in the bias block here. Each stands as a proposal, and with any of them the row would still be missed.

## 36. A looser reltol broke the THD and trim records

To bring `make check` within its CPU budget, the whole-filter records were run with reltol 3e-4 in place of the configuration's 1e-4, as the power-up record already is (`signoff sim signoff/corlap.toml trim tones thd --corner tt,slow,fast`, 24 December 2026, OTA and first-integrator network extracted). The tones kept their figures within 0.002 dB (gain error -0.0024 dB at fast, 17.216 dB at 30 kHz at slow) at half the time points. THD at slow read -59.4 dBc against -69.9 dBc with 1e-4, the trim record at tt and slow stopped its own settling check (the four samples of a window spread by up to 0.08 mV against 0.05 mV), and at fast it stopped on 'timestep too small' at VCM.

Cause: at 3e-4 the solver's error is of the order of the figures themselves. THD at -70 dBc of a 150 mV tone is a 50 uV harmonic, and a trim bit's level must hold to 0.02 mV, while 3e-4 of the 0.6 V common mode is 180 uV.

Fix: only the tone and power records take reltol 3e-4. THD and trim keep 1e-4.

## 37. Putting trtol back in the power-up record stopped half of the records

The power-up record costs twice the time points of a plain whole-filter record, because ngspice runs trtol 1 when XSPICE devices are present. With 10 pF at the VCM and VTRIM pins and xtrtol 20 (the trtol of every other deck), one record at tt ran in 240 s against 746 s and gave the same answers and code, with the untrimmed offset 0.14 mV off that of trtol 1 (xtrtol 7: 471 s, 0.05 mV off; the decoupling alone moved it by 0.002 mV). The same setting over the eight records of the rows, and the mismatch samples at slow and fast, stopped 5 of 18 records on 'timestep too small' (`signoff sim signoff/corlap.toml powerup --corner tt,slow,fast`, 24 December 2026), among them tt at 447 us.

Cause: not found. ngspice names VCM as the node in trouble even with the pin decoupled, so the node that the solver fails on is not a fast pole of the reference source.

Fix: none. The power-up record stays at trtol 1 without the decoupling.

## 38. A shorter trim record stopped at random instants

The trim record was shortened by switching each bit alone on the way to the full range (codes 1, 3, 7, 15 and 31 of each sign, 10 steps after code zero in place of 12) and by holding code zero for 36 periods in place of 40, since the power-up transient measured 30 to 32. That record is 226 periods in place of 258. At tt it gave the range and bits (34.55 and 34.56 mV, bit errors 1.02 and 1.40 %). At fast its code 1 window failed the settling check, since the power-up transient was still moving there. With code zero held for 40 periods again (230 periods), the record at fast stopped on 'timestep too small' at VCM 1.262 ms in, within the code 31 window, and at slow the 226-period record stopped the same way 1.007 ms in (`signoff sim signoff/corlap.toml trim --corner C`, 24 December 2026).

Cause: not found. Each stop came with a time step of 1.25e-19 s, at an instant that is not a code change, and with the same node named as in entries 36 and 37. Records of the same circuit pass or stop with small changes in what they drive, so the solver's trouble is not tied to one event of the circuit.

Fix: none. The trim record stays at 258 periods in the order that every CI run has passed, and the cost table stays above its aim (README, section 2.1).

## 39. The model's fit stopped in its core record, because of the trim array

The fit's core record (bias, clocks, three integrators and the trim array, one trim code a period for 11 periods) runs at trtol 200 to be affordable, and about one run in three stopped on 'timestep too small' at a phase edge, mostly at mismatch samples. The same record without the trim array never stopped and cost half as much. Damping the trapezoidal rule (xmu), gear, chgtol, gmin, itl4, a smaller step ceiling, breakpoints, more capacitance on VCM and leakage on the trim array's floating plates did not cure it, and trtol 20 with a 0.1 us step ceiling, which never stopped, cost four times as much.

Cause: not found. The tones record at tt without the trim array took 102 s against 155 s with it (`signoff sim signoff/corlap.toml tones --corner tt`, on a copy without the instance, 24 December 2026), so the array is a third of every whole-filter record's cost, and it is where the solver fails here as in entries 36 to 38.

Fix: the fit keeps the whole periods of a stopped run and starts a new run from an operating point at the next setting, with one period at the careful setting as the last resort. A fit then takes 14 s of CPU at nominal corners and about 25 s at mismatch samples, which restart more often.

## 40. The fit's first estimates were biased or slow

Trapezoidal ringing on long steps biased vos3 by 0.12 mV, fixed by damping (xmu 0.3) and 0.4 us averaging windows on every sample. The comparator's bisection at trtol 200 put the trip point 2 mV off at tt, so the comparator deck keeps trtol 20. Without starting guesses the core record's operating point fell back on gmin stepping (about 600 iterations), fixed by guesses for the bias block and logic levels for the clocks and the trim array. A trim and first-integrator deck with .op offsets for integrators 2 and 3 would have missed their switch charge, 0.3 to 0.5 mV at VOUT, so all three integrators are in the core record. The fit also found negative settling shares of up to 3e-3, which are the record's noise, since these records cannot resolve the settling; the model refused them, so the fit writes them as zero.

## 41. Icarus traps in the model

A case statement on strings compiled but failed at run time ('%cmp/u operand width mismatch'), so the parameter reader looks names up with == in a loop. An always_ff block that assigns a real gave a 'cannot be synthesized' warning under -Wall, so the model uses plain always blocks, and the runners fail on any message of the compiler. A variable named before did not parse, since it is a keyword. The reset test first stopped with $fatal when DONE never came, which hid the unknown outputs it is there to count; it now reports them and says that DONE did not come.

## 42. Per-corner slack of the flow

OpenROAD's report_worst_slack has no corner option in this version (STA-0562), and the flow's metrics give the worst over both corners together. The flow's final report hook therefore writes report_checks for each corner (flow/corners.tcl), which flow/run.py reads. The fast corner's hold slack (0.11 ns) is the removal check of the asynchronous reset at the falling-edge register, which holds because the reset is released away from the falling edge.

## 43. The fit's comparator search stopped at three samples of 300

Over 300 mismatch samples at tt (`make calibration-300`, 24 December 2026), the fit's comparator search failed at samples 31, 37 and 123: one strobe run at a 10 ns step ceiling stopped on 'timestep too small' at the strobe, with node inp named. The 90 runs of CI did not meet it.

Cause: the same step ceiling trap as the comparator offset testbench's seed at tt (entry 29), at about one sample in a hundred.

Fix: a run that stops is taken again at a 1 ns step ceiling, and only the search's last resort fails. The three samples then gave residuals of 0.397, 1.260 and 0.347 mV.

## 44. The fit ran out of restarts at two samples

A CI attempt on commit 93adf1d, stopped before its end, gave no residual at tt samples 20 and 22: 'the core record still lacks periods 7 to 11 after 12 runs'. Every fast setting stopped again at the first phase edge after each restart, and the careful setting took one period at a time, so each period cost five runs.

Cause: at those samples the restart from an operating point is itself where the solver fails, whatever the period.

Fix: once every fast setting has stopped, the careful setting takes the rest of the core record. Both samples then fitted, at 65 s of CPU each (residuals 0.340 and 0.451 mV, by hand with the CI run's headers), and the 90 fits of the next CI run all gave a residual.

## 45. The model's residual could pass on an idle calibration

The calibration runner printed the residual after DONE without reading how it was reached, so a SAR that made no decision would leave a small untrimmed offset under the limit, as finding 14 found for the power-up record.

Fix: the runner reads each of calsar's six decisions (the comparator's answer and VOUT at the strobe), and prints no residual unless there are six, each answer lies on VOUT's side of the comparator's threshold beyond 2 mV, and the final code is the one the answers lead to. The logic runner likewise prints no figure unless its bench ran all 22 cases and the reset test made its checks.

## 46. Zero bits held on VSS saved no simulation time

The trim array's zero bits now keep their bottom plates on VSS (a NAND of the bit and NOT of the other delayed phase drives each VSS switch, in place of a NOR with the non-overlap), which was expected to save about 12 % of every whole-filter record. It saved nothing measurable: the tones deck at tt over 15 periods took 17810 Newton iterations at 3389 time points before and 18039 at 3376 after, and the power-up record at tt took 855 s before and 843 s after, with every held output within 0.003 mV (hand runs of the decks signoff wrote, 24 December 2026, OTA and first-integrator network extracted).

Cause: 91 % of a whole-filter record's time is the evaluation of the transistor models at each Newton iteration, and that is set by how many transistors there are, not by how many switch. The earlier figure came from a copy with each VSS switch's gate tied on, which also removed the logic in front of it. The trim array holds 80 of the 380 transistors of the power-up record.

Fix: the change stays, since a zero bit should not move, and the cost is cut elsewhere (entries 48 and 50).

## 47. Putting trtol back in the power-up record, a second time

The power-up record was tried again with xtrtol, after the trim array's change of entry 46, in hand runs and `signoff sim signoff/corlap.toml powerup` on 24 December 2026.

- xtrtol 20 at the deck's reltol of 3e-4: 304 s against 855 s at trtol 1 at tt, but the held output drifted by up to 0.46 mV and the trial of B0 moved the output 1.56 mV for its 1.13 mV weight, which fails the check of the calibration's trajectory.
- xtrtol 20 at reltol 1e-4, the step control of the trim and THD records: held outputs within 0.19 mV of trtol 1, each trial step within 12 % of its weight as at trtol 1, and the eight records of the rows finished at 523 to 642 s each. Of ten more records at slow and fast (five mismatch samples each), one stopped on 'timestep too small' 4.93 us into the supply ramp.
- The same with xmu 0.45, which had let that record through: the fast corner stopped at 437.3 us, when the comparator's latch resets, four of five mismatch samples at slow stopped, and at fast sample 3 the comparator answered 0 on an offset of +14.16 mV.
- xtrtol 7 at reltol 1e-4 agreed with trtol 1 within 0.002 mV but took 786 s.
- A deck that takes a stopped record again at trtol 1 within the same run is not possible, since the co-simulation refuses a second start ('This VVP simulation has already run and can not be reused').

Cause: the truncation error that the step control allows grows with the product of trtol and reltol; at the faster settings the records stop at events that differ from one setting to the next, as in entries 37 to 39.

Fix: none that holds. The power-up record stays at trtol 1 and reltol 3e-4, and the cost is cut elsewhere (entries 48 and 50).

## 48. Single trim bits from the whole filter cost a quarter of the check

The trim record spent 218 of its 258 periods on the ten single-bit windows, which the whole filter needs because each code step rings through all three integrators for 14 to 24 periods. That is about 40 CPU-minutes over the three corners.

Fix: the trim record keeps code zero and the full range of each sign (90 periods), and a command bench, `trimbits`, takes each single bit's charge into the first integrator from the fit's core deck at the same corner: 15 periods of one code each, with V2 held. A first version used the fit's pole from the capacitors, c1i / (c1i + c1d), and read every upward bit 0.045 fC low and every downward bit 0.04 fC high, 2.3 % of B0, from the same record in which the whole filter had read 0.5 to 1 %. The pole is therefore fitted with the charges, from two periods of decay after each B4 period, and the bits then read within 0.3 % of a fitted LSB at tt (1.919 fC, `model/trimbits.py` on the core record of `signoff sim signoff/corlap.toml trimbits --corner tt`, 24 December 2026). The model's own fit keeps the capacitors' pole, which moves its bit charges by 0.03 mV at VOUT, well inside its residual's margin.

## 49. The shorter trim record stopped at slow, on the trapezoidal rule's ringing

The 90-period trim record of entry 48 stopped at slow on 'timestep too small' 657.15 us in, 150 ns after the clock's falling edge in the code -31 window, with node vcm named (`signoff sim signoff/corlap.toml trim --corner slow`, 24 December 2026). The same record at tt and fast finished.

Cause: the named node is only the first free node of the matrix that failed Newton's test, since ngspice names the first one it meets. The record's last accepted points show P2, P2B and the clock generator's inner nodes alternating by 5 to 14 mV from one time step to the next while the lead delay's receiver switched: the trapezoidal rule's undamped ringing on stiff nodes, which every transistor's internal gate node adds. The stop came at the same instant with gmin at 1e-10, and did not come with KLU, without the 1 Tohm shunts, with 10 Gohm shunts, with Gear, or with the trapezoidal rule slightly damped (xmu 0.45), all run to 700 us.

Fix: the trim record runs at xmu 0.45, which takes the same time as the plain rule. At tt its range and code-zero levels moved by 0.001 and 0.003 mV. The tones record at xmu 0.45 moved its 5 kHz gain by 0.0002 dB and its 30 kHz attenuation by 0.007 dB, no more than its own tolerance does, and took as many time points; the other records keep the plain rule, since none of them stopped.

## 50. A trim array of fewer transistors

After entries 46 and 47 the whole-filter records still cost about as much as before, and 91 % of their time is the evaluation of transistor models, so the array was redrawn with fewer transistors. In place of a gate and a pair of switches for each bit, clocked by a phase select, two lines are driven from the delayed phases (UP on VTRIM in phase 2 and on VSS in phase 1, DN the other way round, each floating in the non-overlap), the sign picks one of them onto LINE through a transmission gate, and each bit's bottom plate joins LINE through a static transmission gate or stays on VSS. The array holds 37 transistors in place of 80. Each bit's charge is unchanged, since a bottom plate still moves between VSS and VTRIM only while its top plate sits on the summing node or VCMI.

The tones deck at tt over 15 periods then took 27.6 s of CPU against 35.8 s side by side, with 18352 Newton iterations against 17810, and the whole tones record gave a 5 kHz gain error of -0.0016 dB and 17.247 dB at 30 kHz, within the record's own tolerance of before (hand runs of the decks signoff wrote, 24 December 2026, OTA and first-integrator network extracted).

## 51. The tone records stopped at fast after the lean trim array

With the array of entry 50, the tones record at fast stopped on 'timestep too small' at 437.015 us and the agree testbench's transistor tone at 147.015 us, each 13 ns after the clock's falling edge (`signoff sim signoff/corlap.toml trim trimbits tones thd power` and `signoff sim signoff/corlap.toml agree`, 24 December 2026). Every other record of those runs finished, and so did the eight power-up records.

Cause: the same deck run by hand with all nodes saved shows the last accepted step 3.7 ns long, across which the gap delay's receiver, its two following inverters, the early driver and P1 all switched at once; the header's trtol of 20 lets a step that long through, and Newton's method then found no solution from that point at any step. Run to a different stop time (so with a different largest step), the same record went through the instant. The array's lighter load on the phase lines moved the clock generator's edges, and with them the instant at which a long step meets a fast edge.

Fix: both tone records run at xmu 0.45, as the trim record does since entry 49. The tones record then finished at every corner, with a 5 kHz gain error of -0.0027, -0.0010 and -0.0037 dB and 17.241, 17.215 and 17.262 dB at 30 kHz (tt, slow, fast), and the agree testbench at fast gave -0.0035 dB. The power-up records run at trtol 1 and keep the plain rule.

## 52. Noise attempt 4: a single-stage VCMI buffer, first cut

VCMI's buffer was replaced by a single-stage PMOS-input buffer whose output capacitor, a PMOS of 16,000 um2 of gate (190 pF) with its gate on VCMI and its well on VDD, sets its bandwidth, and the divider was filtered on 40 pF. With an 80/1 um pair and a 16/4 um mirror the VCMI part of the estimate read 40.0, 33.7 and 49.1 uVrms at tt, slow and fast (`signoff sim signoff/corlap.toml noise --corner C`, 24 December 2026, schematic), at its limit of 50 at fast.

Cause: the pair's and the mirror's flicker noise, and the divider.

Fix: a 160/2 um pair, a 32/8 um mirror and 60 pF on the divider, which gave 33.9 at tt and 42.4 at fast.

## 53. VCMI off VCM/2 by the MOS capacitor's gate leakage

With the buffer of entry 52, the stab bench at fast printed no VCMI margin and the startup bench no start time, since VCMI sat at 0.341 V, 11 mV off VCM/2 (`signoff sim signoff/corlap.toml stab startup --corner fast`, 24 December 2026, schematic).

Cause: the output capacitor's gate leaks 2.45 uA into VCMI at fast (0.39 uA at tt), and a single-stage buffer needs about 14 mV of error at its pair to sink it.

Fix: a replica capacitor of a tenth of the area feeds a 0.3/20 um diode that is mirrored ten times onto VCMI, and returns 0.40, 0.06 and 1.80 uA at tt, slow and fast. A first 1/4 um diode over-corrected to -10.3 mV at fast, since the replica's gate sat at 0.204 V. The error at the startup figure is now -1.18, -0.96 and +1.37 mV.

## 54. VCMI lagged the supply ramp at slow

With 200 um divider resistors on 60 pF, the startup bench at slow gave no start time, with VCMI 11.8 mV under VCM/2 (`signoff sim signoff/corlap.toml startup --corner slow`, 24 December 2026, schematic). A stab run at slow on the first cut also found no operating point (OTA outputs at 0.09 to 0.37 V, VCMI at 0.195 V), which went away with this fix and that of entry 53, for a cause not found.

Cause: a 25 us time constant behind a 100 us ramp of VCM.

Fix: 130 um resistors gave -3.6 mV and 90 um give -0.96 mV. corlap has no reset pin, so the divider has no bypass, and VCMI comes within 0.1 mV of its final level 117, 199 and 64 us after a 0.5 us supply ramp at tt, slow and fast, against a few microseconds before. That is inside every whole-filter record's discarded start (200 us for tones), with 1 us to spare at slow, and the power-up record at tt had VCMI within 0.1 mV from 122 us, with the first decision at 287 us.

## 55. Noise attempts 5 and 6: the OTA's pair, Miller capacitor and bias line

Attempt 5 took Cc to 5.0 pF and the input pair to 40/2 um. The OTA thermal part at fast read 328 uVrms (hand runs of the deck that `signoff sim signoff/corlap.toml noise --corner fast` wrote, 24 December 2026, schematic OTA). Cause: the 80 um2 pair's induced gate noise into the summing node, and the bias diode's noise, multiplied by 8 through the second stage's source. A 4.4 pF filter on the bias line brought it to 299.8.

Attempt 6 took the pair to 20/1 um without the filter, with the 38 um nulling resistor, and read 306.8 uVrms, again from the bias diode.

Fix: the 20/1 um pair with the 4.4 pF filter and a 25 um nulling resistor, which read 262.2 on the schematic and 259.2 extracted. The OTA's area went from 4,019 to 12,797 um2, and its currents are unchanged.

## 56. Stab lost its operating point at slow with the larger OTA

With the OTA of entry 55 drawn, `signoff sim signoff/corlap.toml stab --corner slow` printed no OTA margin, since gmin and source stepping failed and the operating point fell back on a transient. The schematic OTA converged in the same deck, and so did the extracted one without its wiring capacitors.

Cause: numerical. The extracted wiring leaves nets that only capacitors reach.

Fix: 1 Tohm from every node to ground (rshunt), as the noise deck has. The margins at slow were then 93.0, 89.1 and 88.2 deg.

## 57. The tone record stopped at fast again

With the OTA of entry 55, the tones record at fast stopped on 'timestep too small' at 252 us at xmu 0.45. Hand runs at xmu 0.40 and 0.35 went through, with -0.0025 dB at 5 kHz and 17.237 dB at 30 kHz at 0.40. Both tone records, the tones testbench and the agree testbench's transistor tone, run at xmu 0.40.

## 58. The decision-noise deck fell into gmin stepping

The fit's noise deck for the decision noise (two .noise runs of the held loops) took 23.6 s with itl1 at 1000, still in gmin stepping (hand runs, 24 December 2026).

Cause: the idle comparator latches, found by removing parts of the circuit.

Fix: starting points for the comparators and both bias copies, which bring the operating point to 0.25 s. Five of 90 mismatch samples (tt 8, slow 13, 14, 21 and 24) still step gmin and take 9 to 11 s. Starting points on the latch outputs and other itl1 and gmin settings did not help, and this is still open.

## 59. The missing-via fault no longer applied after the networks were drawn from one table

When `layout/core.py` was changed to draw all three networks from one table per cell, the first `signoff run signoff/core.toml` ended in SIGNOFF FAIL on faults, since the missing_via patch no longer applied to the script (24 December 2026).

Fix: the patch was rebuilt on the new code. It still leaves out the via between integ1_sc's OUT metal and its integrating capacitor, and LVS still catches it.

## 60. The drawn trim array's top bit came out heavy

The first drawn trim array (3.6 um pitch, dummies tied through Metal3 tracks) gave a step of 3.92 fC from code 15 to 16 against an LSB of about 2.1 fC on the charge bench of the drawn core (`signoff sim signoff/core.toml trim_cell --corner tt`, extracted, 24 December 2026). Extraction put 6.34 fF between B4's bottom plate and TOP.

Cause: B4's units sat at the edge of the array, beside dummies whose top plates are on TOP, and TOP's wiring ran through the dummy rows.

Fix: a 4.8 um pitch, every dummy tied on Metal5, unit pairs dealt by how many of their sides face TOP, and a Metal4 sheet on VSS under the spare slots. Each unit now carries 0.32 to 0.34 fF of bottom-plate coupling to TOP, so the LSB grows by about 16 % (2.49 fF at tt against 2.15 fF on the schematic) while the steps stay within 0.11 LSB. B1 carries about 0.17 fF more than its share, wherever its slots go, and its source was not found.

## 61. The trim charge bench read the time step

On the schematic the charge bench gave a carry step of 0.239 LSB at tt, with B0's charge 7 % above C times VTRIM (`signoff sim signoff/core.toml trim_cell --corner tt --schematic`, 24 December 2026).

Cause: numerical. At trtol 20 with a 20 ns step ceiling the charge into the ideal summing node depended on the time step, and gear integration read 10 % low.

Fix: trtol 1 and a 5 ns ceiling in that deck, within 1.5 % of runs at 2 ns. The schematic then reads 0.021 LSB. The filter's own trimbits record, at trtol 20 into a real OTA, reads an LSB of 2.224 fC at tt with the array extracted, within 1 % of the charge bench's 2.24 fC, so it was left as it is.

## 62. The drawn comparator's first wiring kicked its inputs

The first drawn comparator put every extracted seed's trip point outside the search range, and once that was mended, its offset without mismatch read 1.86, then -2.87, then -0.76 mV, and the comparator bench read a kickback of 14.07 mV and a decision time of 201 ns at tt, against 0.14 mV and 55 ns on the schematic (signoff sim of comp_offset and comp at tt, extracted, 24 December 2026).

Cause: wiring. The gn track ran beside dp (18.8 fF), and dp's swing kicked gn. The tail and a supply track sat beside dp and not beside dn, and the tracks ran the full width of the cell, with INP beside dp. INP's spine 0.5 um from QB's kicked the input by 1.44 mV.

Fix: twin nets nested about gp and gn with supply guard tracks at the outer ends, twin spines mirrored about the centre line, the same span for every track of a matched channel, two-finger centre devices, the pair in A B B A B A A B order twice so that its mirror swaps the halves, and INP and INN kept 10 um from any swinging net. The offset without mismatch is then -0.02 to -0.04 mV and the kickback 0.14 mV at tt. The decision time stays at 114 ns at tt and 180 ns at slow, against 55 and 71 ns on the schematic, from the wiring of the delay chain and the latch nodes, so the drawn core has a row on it against the latch reset.

## 63. The comparator's offset deck stopped on the extracted cell

At trtol 20, extracted seeds 1 and 25 and schematic seed 4 stopped on 'timestep too small' at node inp, and a 5 ns step ceiling still lost schematic seed 21 (`signoff sim signoff/core.toml comp_offset --corner tt --samples 30`, 24 December 2026).

Cause: numerical, at the strobe.

Fix: trtol 7, ngspice's default, in that deck. It runs no slower, and every seed of the extracted and schematic runs completed.

## 64. The comparator fault went silent once the comparator was drawn

The comp_quarter_width patch narrows one input device in the comparator's schematic. With the comparator simulated from its layout, that patch no longer reached any simulation, so its residual would have passed.

Fix: the fault's calibration run takes the schematics. The drawn core has its own layout fault, a leftover dp track under the sampling capacitors, which LVS passes and which moves the mean offset to -3.61 mV, failing comp_mean.

## 65. The power-up record refused its own B0 trial with the drawn trim array

With the trim array and the comparator extracted, `signoff sim signoff/corlap.toml powerup --corner tt` failed its calibration check on the tt record and four of five mismatch samples: the trial of B0 moved VOUT by 1.35 to 1.57 mV against the design LSB of 1.13 mV, beyond 20 % of its weight (24 December 2026). The logic bench of the model then failed two of its cases once the design LSB took the drawn wiring (below): at an offset of 25 mV, 0.03 LSB from a code's threshold, calsar kept code -18 where -19 was best.

Cause: two. The drawn units are 16 % heavier than the MIM alone (entry 60), which the design LSB did not hold, and calsar waited only six cycles before the B0 decision, which reads the B0 step near the peak of its overshoot and on the ring of the B1 step. The held output then read 0.12 mV under its settled value before the B0 trial and 0.14 mV over it at the B0 decision.

Fix: the design script adds each drawn unit's 0.34 fF of wiring to TOP (from the extraction of the array) to the unit, so the design LSB is 1.314 mV, and calsar waits ten cycles before the B0 decision as before B1. Calibration takes 89 cycles instead of 85, and the power-up record runs 4 periods longer.
