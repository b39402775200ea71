# ============================================================================
# spec_missing_key.toml : garbled filter specification, must be refused
# ============================================================================

[response]
order        = 3          # odd, all-pole leapfrog
ripple_db    = 0.1        # Chebyshev passband ripple
clock_hz     = 100000.0

# Smallest capacitor of each integrator. Noise sets 2 pF in integrators 2
# and 3; integrator 1 keeps 1 pF because the trim step scales with 1/Cin.
[capacitors]
smallest_pf     = [1.0, 2.0, 2.0]
unit_rounding   = 0.006    # whole units against the smallest; sets the unit
max_ratio_error = 0.001    # any branch against its integrating capacitor
grid_um         = 0.005    # drawn sides on the manufacturing grid

# Sign and five binary bits of square cap_cmim units, switched between the
# trim reference and VSS.
[trim]
unit_side_um  = 1.145
reference_v   = 0.9
bits          = 5

# Kit rules the units must meet (cap_cmim, DRC rules Mim.a and Mim.f)
[kit]
mim_area_ff_um2     = 1.5
mim_perimeter_ff_um = 0.04
mim_min_width_um    = 1.14
mim_min_area_um2    = 1.30
