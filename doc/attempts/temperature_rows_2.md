<!-- =============================================================================
     doc/attempts/temperature_rows_2.md
     Second attempt at the rows at -40 and 85 C
     ============================================================================= -->

# Attempt 2 at the rows at -40 and 85 C: VCM lowered to 0.40 V

## 1. Run

Trial 389's variables with VCM at 0.40 V, the optimiser's lower bound, were
simulated on the schematic at the locked corners, the study's conditions and
the temperature conditions through the optimiser's own evaluator
(`lugsize.sizing.optimise.evaluate`, 2026-12-20).

## 2. Figures

The table below gives the figures at the temperature conditions.

| Condition | q     | q_ring             | ugf1 / ugf2 (MHz) | gain1 / gain2 (dB) | Current (mA) |
|-----------|-------|--------------------|-------------------|--------------------|--------------|
| tt -40 C  | 55.6  | 56.0               | 156 / 168         | 45.6 / 48.3        | 0.552        |
| tt 85 C   | 17.4  | 17.6               | 173 / 240         | 32.2 / 39.3        | 1.066        |
| ss -40 C  | 200.6 | 205.7              | 96 / 94           | 45.0 / 47.6        | 0.364        |
| ff 85 C   | 10.1  | too short to count | 183 / 287         | 24.8 / 34.9        | 1.467        |

## 3. Reading

The lower VCM frees the tail at ss and -40 C (q 200.6, ugf 96 and 94 MHz,
still under the 103.2 and 104.5 MHz that the guard and the extraction's loss
ask), but the gain at 85 C falls further and q drops to 17.4 at tt and 10.1
at ff, where the ring-down decays before its late window. No VCM holds both
ends.
