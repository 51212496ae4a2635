<!-- =============================================================================
     doc/attempts/temperature_rows_3.md
     Third attempt at the rows at -40 and 85 C
     ============================================================================= -->

# Attempt 3 at the rows at -40 and 85 C: the optimiser's temperature-rows variant

## 1. Run

The optimiser's temperature-rows variant holds all six rows at the
temperature conditions beside every other constraint: `python -m
lugsize.sizing.optimise --trials 120 --seed 20261222 --jobs 3 --variant
temperature-rows`, written to `build/size/temperature_rows.json` on
2026-12-20. It took 22.4 min for 120 trials on 3 workers, 33.39 s per
evaluation on one core, with 4,860 bench runs; no trial failed to simulate.

## 2. Figures

Two trials held every constraint at the corners and the study's conditions
and ran the temperature conditions; neither held them. The table below gives
the nearest, trial 57 (38,917 um2, VCM 0.41 V), against the guards the
optimiser holds.

| Row         | Guard      | Trial 57   |
|-------------|------------|------------|
| q_temp      | 23.7       | -106.8     |
| q_ring_temp | 23.7       | -106.1     |
| ugf1_temp   | 103.2 MHz  | 89.0 MHz   |
| ugf2_temp   | 104.5 MHz  | 80.3 MHz   |
| pm1_temp    | 67.8 deg   | 64.4 deg   |

## 3. Reading

An earlier run of the same command, before the nearest trial was taken among
the proven ones, proved 13 trials: the least miss was ugf2_temp by 27.6 MHz,
and the other twelve missed q_temp or q_ring_temp by 92 to 216, each a
negative Q at a temperature condition. The least-area sizing of the
resonator, section 12, gives the analysis.
