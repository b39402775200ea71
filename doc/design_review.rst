.. ============================================================================
.. design_review.rst : review findings of the filter plan
.. ============================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case they
showed, its severity, the fix taken into the plan and what covers it now. A
second review of the plan added the case on the trim bits. Where the covering
test belongs to a part that is not built yet, the row names that part, and
the item stands in ``signoff/pending``.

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
     - ``tests/test_design.py`` checks the unit against the kit's width and
       area and that the trim cell uses it.
   * - 4
     - At 1.5 mV comparator sigma the residual budget does not close, and a
       large NMOS pair kicks 5 to 32 mV onto VOUT.
     - Breaks residual, main_tt and main_corners
     - PMOS StrongARM behind matched sampling capacitors that open before
       the strobe; offset sigma budgeted at 1.0 mV, designed for 0.8 mV.
     - The comp bench prints the offset over mismatch seeds and the
       differential kickback; the powerup bench. The calmodel bench (model,
       not built yet).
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
     - Planted fault and OTA layout (not built yet).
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
     - The noise bench at every corner; ``tests/test_meas.py`` checks the
       kT/C sum (91 uVrms at 27 C).
   * - 10
     - A comparator pair 20 % narrower leaves the residual within 5 mV, so
       that planted fault is never caught.
     - Breaks the planted fault
     - One input device at a quarter of its twin's width.
     - Planted fault on residual (model, not built yet).
   * - 11
     - About 2,700 clock periods of whole-circuit transient at 2 to 3 s a
       period approach the 30 minute aim.
     - Risks CI time
     - A period count for each bench and a measured seconds-per-period.
     - The README records the seconds per period and CI's wall time.
   * - 12
     - Swapping the B3 and B2 controls, or a dead B3, leaves codes 0 and
       +-31 unchanged, so the range rows pass, while a 13.5 mV offset is
       left at 5.5 mV after calibration.
     - Breaks residual for offsets above 9 mV, unseen by the rows
     - The trim bench measures each single bit in both signs from the
       top-level TRIM pins and prints the worst weight error; the model is
       to take these measured weights.
     - The trim bench's ``bit_err_up_pct`` and ``bit_err_down_pct``, each
       with its own row, trim_bits_up and trim_bits_down. The model's use
       of the weights comes with the model (not built yet).
   * - 16
     - The noise estimate was three times the stretch row (419 to 484
       uVrms against 150) and counted the bench's 10 Mohm resistors and the
       switches' thermal noise, which kT/C counts again.
     - Misses a stretch row, and the figure cannot guide the design
     - The bench resistors are noiseless, and the OTA part sums the OTA
       devices' own sources, thermal and flicker apart. Cc, the tail
       current, the pair, the nulling resistor and a bias line filter were
       then sized for noise in three recorded attempts.
     - The noise bench at every corner, printing ``vn_ktc_uvrms``,
       ``vn_vcmi_uvrms``, ``vn_ota_thermal_uvrms`` and
       ``vn_ota_flicker_uvrms``, and ``tests/test_noise.py``. The row is still
       missed and stands in ``signoff/pending``.
   * - 19
     - The noise script read the capacitor corner with a typical default,
       so a missing variable would silently read typical capacitors.
     - A check that can't run would pass
     - The script fails without SIGNOFF_CAP or SIGNOFF_TEMP.
     - ``tests/test_noise.py`` runs the script with each of them unset.
   * - 22
     - After the OTA was slowed for noise, a halved Cc still meets pm_ota3
       at every corner (63.5 to 77.0 degrees), so the planted fault is no
       longer caught.
     - Breaks a planted fault
     - The slip is drawn at a quarter of Cc's area.
     - The planted fault on pm_ota3 (50.5 degrees at tt, 43.6 at fast).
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
