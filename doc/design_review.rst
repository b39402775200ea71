.. ============================================================================
.. design_review.rst : review findings of the filter plan
.. ============================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case they
showed, its severity, the fix taken into the plan and what covers it now. A
second review of the plan added a case on the trim bits, listed as T1 below.
Where the covering test belongs to a part that is not built yet, the row
names that part, and the item stands in ``signoff/pending``.

1. Findings
-----------

The table lists every finding in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Integrator 2 sampling in phase 2 is non-inverting, so with +V2 into
       integrators 1 and 3 both loops turn positive and a pole moves to
       abs(z) = 1.79.
     - Breaks every filter row
     - Each branch's phase and sign is stated, with V2 = -I2; integrator 2
       integrates in phase 1 on branches that follow V1 and V3 in phase 2.
     - ``tests/test_design.py``: a charge model of the built branches, phase
       by phase, gives the LDI poles, +1 at DC and unity node peaks. The
       tones bench on transistors.
   * - 2
     - Trim top plates left on the summing node cancel at DC (no range);
       switched to VSS they add a fixed 10.5 to 12.8 mV at every code.
     - Breaks the trim and calibration rows
     - Top plates on VCMI in phase 1 and on the summing node in phase 2;
       bottom plates between VTRIM and VSS, the sign choosing the phase.
       Code zero moves no charge.
     - The trim bench prints ``zero_mv``, the output shift at code zero.
   * - 3
     - A 1.14 um square unit is 1.2996 um2, under the 1.30 um2 minimum of
       rule Mim.f.
     - Breaks the unit rule and DRC
     - 1.145 um square, 1.311 um2, 2.15 fF; LSB 1.14 mV, range 35 mV.
       Drawn, each unit carries 0.34 fF more of wiring to TOP, so the
       LSB is 1.31 mV and the range 40 mV.
     - ``tests/test_design.py`` checks the unit against the kit's width and
       area and that the trim cell uses it.
   * - 4
     - At 1.5 mV comparator sigma the residual budget does not close, and a
       large NMOS pair kicks 5 to 32 mV onto VOUT.
     - Breaks residual, main_tt and main_corners
     - PMOS StrongARM behind matched sampling capacitors that open before
       the strobe; offset sigma budgeted at 1.0 mV, designed for 0.8 mV.
     - The comp bench prints the offset over mismatch seeds and the
       differential kickback; the powerup bench; the calmodel bench, whose
       fit measures this corner's and sample's comparator offset.
   * - 5
     - With the switches held, a summing node touches only capacitors and
       gates, so the OTA rails in the stability bench.
     - Breaks pm_ota1 to pm_ota3
     - Bench-only 1 Gohm from OUT to the summing node and on to VSS.
     - The stab bench prints every OUT level and prints no margin when one
       is more than 50 mV from VCM.
   * - 6
     - OTA 3 in hold has a feedback factor near 0.95 and 1.5 times the
       crossover, so its margin falls by 10 degrees or more.
     - Costs margin, rings VOUT
     - Both configurations are measured; each figure is the smaller margin.
     - The stab bench.
   * - 7
     - Halving the Miller capacitor leaves pm_ota1 at 63.6 degrees, and only
       integrator 1 would be judged extracted.
     - Breaks the planted fault and the extracted check
     - The fault aims at pm_ota3; the OTA is drawn as its own cell so every
       stab loop uses its extraction.
     - The planted fault miller_quarter on pm_ota3, and every stab loop on
       the drawn OTA's extraction.
   * - 8
     - A beta multiplier on rhigh moves 0.53 to 2.2 times typical, and the
       bias current was undercounted.
     - Costs settling at slow, headroom at fast
     - rppd resistor; OTAs sized at the slow current; 12 uA bias budget.
     - The startup bench prints the settled current at each corner; stab
       and tones at slow.
   * - 9
     - At 125 C with cap_bcs, kT/C alone is 138 uVrms with 1 pF in every
       integrator.
     - Misses the noise stretch row at fast
     - 2 pF smallest capacitors in integrators 2 and 3.
     - The noise bench at every corner; ``tests/test_noise.py`` checks the
       kT/C sum (91 uVrms at 27 C).
   * - 10
     - A comparator pair 20 % narrower leaves the residual within 5 mV, so
       that planted fault is never caught.
     - Breaks the planted fault
     - One input device at a quarter of its twin's width.
     - The planted fault comp_quarter_width: the fit finds -13.8 and
       -15.6 mV of comparator offset, and the model's residual reads 13.3
       and 15.1 to 15.2 mV (tt, samples 1 and 2, in hand runs of the
       fault's command on 24 December 2026).
   * - 11
     - About 2,700 clock periods of whole-circuit transient at 2 to 3 s a
       period approach the 30 minute aim.
     - Risks CI time
     - A period count for each bench and a measured seconds-per-period.
     - The README records the seconds per period and CI's wall time.
   * - T1
     - Swapping the B3 and B2 controls, or a dead B3, leaves codes 0 and
       +-31 unchanged, so the range rows pass, while a 13.5 mV offset is
       left at 5.5 mV after calibration.
     - Breaks residual for offsets above 9 mV, unseen by the rows
     - The trimbits bench measures each single bit's charge of both signs
       into the first integrator, driven from the TRIM pins of the trim
       array on transistors, and prints the worst weight error against a
       fitted LSB. The model takes each bit's charge of each sign from the
       same kind of record, made by its fit at every corner and sample.
     - The trimbits bench's ``bit_err_up_pct`` and ``bit_err_down_pct``,
       each with its own row, trim_bits_up and trim_bits_down
       (``tests/test_trimbits.py`` holds swapped and dead bits of each
       sign); the fit's core record (``tests/test_fit.py``).

2. Findings on the first whole circuit
--------------------------------------

The first whole circuit was reviewed again once it met every row on the
schematic. The table lists the findings of that review, numbered as in the
review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The startup record ended 20 us after the 100 us ramp and averaged
       its last 5 us, so a bias that never started read 0 us.
     - bias_startup passes on a dead bias
     - The record runs 60 us past each ramp, and no start time is printed
       unless both settled currents lie within 0.5 to 2 times the typical
       current, agree within 5 %, and VCMI lies within 10 mV of VCM/2.
     - The startup bench, and the planted fault ``startup_cut``, which
       fails bias_startup at tt and slow.
   * - 13
     - The VCMI buffer's margin came from no bench. On its phase-1 load it
       had 56.1 deg at fast.
     - An unshown feedback amplifier under every OTA and top plate
     - The buffer is its own subcircuit with its feedback input as a port.
       A 42 kohm nulling resistor puts the zero near 2 MHz, which gives
       68.4 deg or more at every corner.
     - The stab bench breaks the buffer's loop by Middlebrook's method on
       its phase-1 and phase-2 loads; the project's row pm_vcmi.
   * - 14
     - The untrimmed offsets of the five seeds (-3.9 to +1.3 mV) and of the
       corners lay inside the 5 mV limit, so main_tt and main_corners
       passed with the code stuck at zero. A window on the final code alone
       is 3.5 to 4.1 mV wide and passes the -3.9 mV seed too (finding 21).
     - The main rows do not test the main function
     - The power-up measurement reads the calibration's own trajectory: at
       each of the six decisions the held VOUT - VCM before the strobe, the
       comparator's answer (CMP) and the code on trial. No residual is
       printed unless each trial moved VOUT by its weight within 20 %, each
       answer has the sign of VOUT - VCM wherever that exceeds 2 mV, each
       code follows calsar's rule from the answers before it, and the final
       code is the one the answers lead to.
     - ``tests/test_meas.py``: a decimated copy of the power-up record at
       tt, mismatch sample 1, passes; the same with the code stuck at zero,
       with one answer of the wrong sense and with a dead B3 fails; so do
       synthetic records with a broken rule and a wrong LSB. The powerup
       bench at every corner and mismatch sample.
   * - 15
     - The waits assumed a plain decay at the 0.70 pole, and a later note
       gave the code step a 1.5 times overshoot.
     - Costs residual margin or calibration time
     - The waits come from the B4 steps of the power-up records at tt and
       slow, which overshoot by 12 % and ring down to 1.3 % after 11
       periods. Each wait leaves the steps made so far, summed at their
       worst signs, within 0.1 LSB: 14, 12, 11, 10 and 6 cycles after 26
       for the power-up transient, 85 cycles from reset to done. Waits first
       sized from the trim record's gentler step failed the trajectory
       check at tt. With the trim array drawn, the six-cycle B0 wait read
       the B0 step near its overshoot and failed the check again, so B0
       now waits ten cycles, 89 from reset to done.
     - The powerup bench (cal_cycles) and its trajectory check, which
       reads each trial's step; ``tests/test_calsar.py``.
   * - 16
     - The noise estimate was three times the stretch row (419 to 484
       uVrms against 150) and counted the bench's 10 Mohm resistors and the
       switches' thermal noise, which kT/C counts again.
     - Misses a stretch row, and the figure cannot guide the design
     - The bench resistors are noiseless, and the OTA part sums the OTA
       devices' own sources, thermal and flicker apart. Three recorded
       attempts on Cc, the tail current, the pair, the nulling resistor and
       a bias line filter brought the estimate down by 12 % at best, while
       VCMI's part alone stays above 150 uVrms; the OTA was kept as drawn.
     - The noise bench at every corner, printing ``vn_ktc_uvrms``,
       ``vn_vcmi_uvrms``, ``vn_ota_thermal_uvrms`` and
       ``vn_ota_flicker_uvrms``, and ``tests/test_noise.py``. The row is still
       missed and stands in ``signoff/pending``.
   * - 17
     - Whole units rounded against the smallest capacitor move a branch's
       ratio to its integrating capacitor by up to 0.76 %: 0.106 dB of
       ripple and a band edge 0.45 % high, and the printed poles were the
       targets.
     - Small error, hidden
     - Each branch is sized against its integrating capacitor as built,
       with one trimmed cell where whole units miss; any ratio more than
       0.1 % off is refused; the built poles, ripple and band edge are
       printed beside the targets.
     - ``tests/test_design.py`` on the filter's specification and two
       others (0.5 dB at 9 kHz; 0.25 dB at 4 kHz on a 48 kHz clock): built
       ripple within 0.005 dB, band edge within 0.1 %, every ratio within
       the bound. The tones bench.
   * - 18
     - 278 CPU-minutes and 39 minutes on 8 cores, 2,500 periods of about
       6 s; on 2 cores that is past CI's 120 minutes before the model and
       the extracted views come.
     - Work that passes would not land
     - Records sized to their figures: tones by a least-squares fit over
       50 samples (70 periods), THD over one period of 5 kHz (60 periods),
       trapezoidal integration, one trim record a corner, calsar's waits
       from the measured step (98 power-up periods), the comparator's
       offset from a bench of its own, a trim array of 37 transistors, and
       single trim bits from a block record instead of the whole filter.
     - The README's table of every bench's periods and seconds per period,
       and its record of CI's CPU and wall time.
   * - 19
     - The noise script read the capacitor corner with a typical default,
       so a missing variable would silently read typical capacitors.
     - A check that can't run would pass
     - The script fails without SIGNOFF_CAP or SIGNOFF_TEMP.
     - ``tests/test_noise.py`` runs the script with each of them unset.
   * - 20
     - With only the drawn cells listed, the core configuration's stab deck
       lacked bias, trim, tg and the next stage, and a deck of OTA 1 and
       its switches alone would read a high margin; a fault on the wire
       between the two cells lies in no GDS.
     - Breaks the core's sign-off
     - ``integ1_sc`` has its own file; the core's stab deck carries its own
       copies of the unlisted blocks and OTA 1's whole phase-2 load
       (integrator 2's V1 branch and the trim array); the missing via sits
       inside ``integ1_sc``, between its OUT metal and the integrating
       capacitor.
     - ``signoff/core.toml``: pm_ota1 on the extracted cells at every
       corner, and the fault missing_via, which fails its LVS.
   * - 21
     - A window on the final code passes the -3.9 mV seed with its code
       stuck at zero; the plan's records add to about 270 CPU-minutes; bit
       weights from whole-filter records would cost 2,200 more.
     - The main rows miss an idle calibration; CI would not land on 2
       cores
     - The power-up check reads the calibration's own trajectory (finding
       14); the README's table sums every bench and the faults' reruns; the
       model's bit weights come from the fit's 11-period core record.
     - ``tests/test_meas.py`` on the recorded trajectory; the README's
       table, which measures 129.7 CPU-minutes with the model in (CI on
       commit 2b32a1e), within the 200 that fit 2 cores.
   * - 22
     - An OTA slowed for noise would leave a halved Cc above 60 degrees:
       the third noise attempt (4.4 pF) gave 63.5 to 77.0 degrees with it.
     - Breaks a planted fault
     - That OTA was not adopted. With the drawn OTA (2.2 pF) the halved Cc
       still fails, and had the third attempt been kept the slip would
       have become a quarter of Cc (50.5 degrees at tt, 43.6 at fast).
     - The planted fault miller_quarter on pm_ota3 since the OTA went to
       5.0 pF, which also redraws the layout (finding 25).
   * - 23
     - The residual over mismatch comes with the model, after the core is
       drawn, and the only lever on the LSB lies inside the drawn cell.
     - A redraw
     - The budget is closed from measured figures before drawing (section
       3 below): 3.7 mV against the 5 mV limit, so the LSB stays. With
       the six cells drawn it is 3.74 mV.
     - The budget below; the powerup bench over five seeds at tt (0.65 mV
       worst); the residual row, calmodel over 30 samples at each corner.
   * - 24
     - VCMI's noise was missing from the estimate, hidden by the ideal
       VCMI of the noise bench.
     - A stretch row misread as met
     - VCMI is a part of its own, from .noise of the loops' bias blocks
       with the top plates of each phase on VCMI, sampled at the end of
       both phases and taken to VOUT through the branch equations. The
       estimate is withheld when the rhigh divider makes no noise.
     - The noise bench's ``vn_vcmi_uvrms`` at every corner, and
       ``tests/test_noise.py``.
   * - 25
     - Three Miller OTAs within 180 uW cannot reach the 150 uVrms stretch
       row, since their sampled noise is about Nf kT / (beta Cc) whatever
       their current; the first budget also summed wrongly.
     - A stretch row budgeted as reachable
     - Cc from 2.2 to 5.0 pF at fixed currents, the input pair at 20/1 um
       (gm/Id 28.5 at slow) and a 4.4 pF filter on the OTA's bias line:
       the OTA thermal part fell from 379 to 252 uVrms at fast. The
       datasheet's noise section gives the analysis of what 150 uVrms
       would take, and the stretch row stays on ``signoff/pending``. The
       Miller fault is a quarter of Cc, since half of 5.0 pF is above
       today's 2.2 pF.
     - The noise bench at every corner, the project row noise_hold (at
       most 360 uVrms, 1.2 times the 300 reached), and miller_quarter on
       pm_ota3 (46.2 degrees at tt, 39.5 at fast; 61.5 at slow).
   * - 26
     - The divider's 4 pF alone exceeds VCMI's noise line, and a buffer
       too slow for the kicks cannot hold 1.5 pC to 0.1 mV.
     - The VCMI line cannot be met
     - A single-stage buffer on a 190 pF PMOS capacitor (gate on VCMI,
       well on VDD) with a replica that returns its gate leakage, and the
       divider on 60 pF. There is no reset pin, so the divider has no
       bypass and settles on its own, 117 to 199 us after a supply ramp.
       VCMI's part is 31 to 42 uVrms, and taken with the earlier treatment
       of uncorrelated samples it would be 38 to 48.
     - The noise bench's ``vn_vcmi_uvrms`` at every corner (at most 50 by
       the design, not by a row), pm_vcmi (90.3 degrees or more), the
       startup bench's VCMI condition, and the power-up records.
   * - 27
     - Every decision sees the output noise, and neither the model nor
       the transient records show it.
     - The residual row could read met while a chip misses it
     - The model adds a seeded Gaussian sample of the same corner's
       noise estimate to VOUT at each strobe, sized by a two-run .noise
       deck inside calmodel's own command; the seed comes from the corner
       and the sample.
     - The residual row over 90 runs with decision noise;
       ``tests/test_model.py`` on the spread of final codes at a known
       noise size, and ``tests/test_decision_noise.py`` on the deck's
       reading.
   * - 28
     - A 10 % error on B4 alone passes the bit rows yet leaves a 2.6 LSB
       step at the major carry; a sigma over extracted comparator seeds
       hides a layout's systematic offset.
     - Drawn cells pass their rows while the filter fails
     - The step at every major carry of both signs, from the single-bit
       charges of ``trimbits``, within 0.5 LSB. The comparator's mean
       offset enters the residual budget beside its sigma.
     - The project row trim_carry and ``tests/test_trimbits.py`` (a heavy
       top bit of each sign fails it). In the drawn core's configuration,
       trim_carry_cell from a charge bench on the extracted array, and
       comp_sigma and comp_mean over 30 seeds of the extracted comparator,
       whose planted leftover dp track fails comp_mean. The budget below
       takes the extracted mean.
   * - 29
     - The elliptic variant's five OTAs cannot share the bias's three
       outputs.
     - Breaks the variant's settling
     - Two more output branches when the variant is built.
     - Not covered. The variant lies beyond the specification and is not
       built.

3. Residual budget
------------------

The residual after calibration is the comparator's decision error plus at
most one LSB on the side of the untrimmed offset, plus what the ring of the
last steps and the comparator's kickback leave. The comparator's offset and
the output noise at the decisions are independent, so they add as root sum
of squares. Every term is taken from the drawn and extracted cells, from the
CI run of commit 14aae75 (2026-12-25) unless named otherwise. The table
gives each term from the figure named.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Term
     - mV
     - Source
   * - Comparator offset, 3 sigma
     - 1.56
     - 0.520 mV sigma over 30 seeds of the extracted comparator at tt
       (comp_sigma of the drawn core)
   * - Output noise at a decision, 3 sigma
     - 0.90
     - 300 uVrms at fast, the noise bench's estimate with the six cells
       extracted
   * - Both, root sum of squares
     - 1.80
     -
   * - Comparator mean offset
     - 0.33
     - -0.333 mV over the same 30 seeds (comp_mean of the drawn core);
       -0.107 mV on the schematic, so layout adds 0.23 mV
   * - One LSB
     - 1.32
     - 1.324 mV at fast, the trim bench's full range over 31 with the
       extracted array (1.278 to 1.324 mV over the corners); the design
       script gives 1.314 mV with each unit's 0.34 fF of drawn wiring
   * - Ring left at the last decision
     - 0.11
     - 0.084 LSB, the figure for a six-cycle B0 wait, kept as a bound now
       that calsar waits ten cycles
   * - Kickback
     - 0.18
     - 0.179 mV at fast, comp_kick of the drawn core
   * - Total
     - 3.74
     - 1.26 mV under the 5 mV limit

Added linearly, the same terms give 4.40 mV. The extracted array's single
bits lie within 3.7 % of the fitted LSB and its steps at the major carries
within 0.10 LSB (trimbits), and the model fits these weights at each corner
and sample, so the residual row carries them. The residual row draws the
decision noise in the model at each strobe, and its 90 runs on the extracted
core end at 2.37 mV worst (fast sample 25). The five seeds of the power-up
record at tt, which carry no noise, ended at 0.02 to 0.65 mV, and the
records at each corner without mismatch at 0.15 to 1.19 mV. The drawn trim
units are 16 % heavier than the MIM alone, which raised the LSB term from
1.14 to 1.32 mV. The budget still closes, so the unit stays at the kit's
minimum MIM size and the first integrator's input capacitor as designed.
