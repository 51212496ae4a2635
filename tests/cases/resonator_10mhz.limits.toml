# =============================================================================
# tests/cases/resonator_10mhz.limits.toml
# Limits copy with f0 at 10 MHz, never signed off
# =============================================================================
# Written here for tests/spec/test_f0_flow.py. It is the locked limits with
# the three f0 windows (f0, f0_mc and f0_corners) moved from 4.85 to 5.15 MHz
# to 9.7 to 10.3 MHz, 10 MHz within 3 percent; every other row and corner is
# the locked one. No sign-off run reads it, and no design is sized to it.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = -40
res = "low"
cap = "low"

# ---- binding rows: the specification's table -------------------------------
[[spec]]
name = "f0"
figure = "reson_ac.f0_mhz"
min = 9.7
max = 10.3
unit = "MHz"
about = "centre frequency, 10 MHz within 3 percent, at typical"
corners = ["tt"]
reason = "the specification binds the centre frequency at typical only; ss and ff are printed by the stretch row f0_corners"

[[spec]]
name = "f0_mc"
figure = "reson_ac.f0_mhz"
min = 9.7
max = 10.3
unit = "MHz"
about = "centre frequency in each of 40 fixed-seed mismatch samples at typical"
samples = 40

[[spec]]
name = "q"
figure = "reson_ac.q"
min = 20
about = "resonator quality factor, f0 over the -3 dB bandwidth"

[[spec]]
name = "q_mc"
figure = "reson_ac.q"
min = 20
about = "quality factor in each of 40 fixed-seed mismatch samples at typical"
samples = 40

[[spec]]
name = "q_ring"
figure = "reson_tran.q_ring"
min = 20
about = "quality factor from the decay of the ring-down after a step; fails when the resonator does not decay (self-oscillation)"

[[spec]]
name = "ugf1"
figure = "ota1_ac.ugf_mhz"
min = 80
unit = "MHz"
about = "unity-gain frequency of the first integrator's opamp into its resonator load"

[[spec]]
name = "ugf2"
figure = "ota2_ac.ugf_mhz"
min = 80
unit = "MHz"
about = "unity-gain frequency of the second integrator's opamp into its resonator load"

[[spec]]
name = "pm1"
figure = "ota1_ac.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the first integrator's opamp into its resonator load"

[[spec]]
name = "pm2"
figure = "ota2_ac.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the second integrator's opamp into its resonator load"

[[spec]]
name = "current"
figure = "reson_op.i_total_ma"
max = 1.5
unit = "mA"
about = "total current at 1.2 V: supply, bias reference and common-mode reference"

[[spec]]
name = "area"
figure = "resonator.area_um2"
max = 40000
unit = "um2"
about = "active area of the whole resonator layout"

# ---- stretch rows ------------------------------------------------------------
[[spec]]
name = "gain1"
figure = "ota1_ac.gain_db"
min = 60
unit = "dB"
stretch = true
about = "DC gain of the first opamp"

[[spec]]
name = "gain2"
figure = "ota2_ac.gain_db"
min = 60
unit = "dB"
stretch = true
about = "DC gain of the second opamp"

[[spec]]
name = "noise"
figure = "reson_noise.noise_uvrms"
max = 30
unit = "uV rms"
stretch = true
about = "input-referred noise integrated over the 400 kHz band centred on f0"

[[spec]]
name = "f0_sigma"
figure = "reson_ac.f0_mhz"
max = 0.01
statistic = "sigma/mean"
samples = 40
stretch = true
about = "Monte Carlo sigma of f0, as a fraction of its mean"

[[spec]]
name = "area_half"
figure = "resonator.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "active area at most 0.02 mm2"

[[spec]]
name = "f0_corners"
figure = "reson_ac.f0_mhz"
min = 9.7
max = 10.3
unit = "MHz"
stretch = true
about = "centre frequency at ss and ff, untuned; printed to size the tuning range"
