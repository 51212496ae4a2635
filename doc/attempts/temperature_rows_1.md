<!-- =============================================================================
     doc/attempts/temperature_rows_1.md
     First attempt at the rows at -40 and 85 C
     ============================================================================= -->

# Attempt 1 at the rows at -40 and 85 C: trial 389 on its own extraction

## 1. Run

The rows q_temp, q_ring_temp, ugf1_temp, ugf2_temp, pm1_temp and pm2_temp
were run once on trial 389, the winner of the own-extraction release (VCM
0.44 V), in `make all` on commit 0a7d606 (signoff 1.6c, 2026-12-20), on the
project's own extraction of ota1, ota2 and the resonator.

## 2. Figures

The table below gives the worst figure of each row and where it fell; every
figure of the run is in the resonator datasheet, section 5.2.

| Row         | Limit     | Worst          | Where                | Verdict |
|-------------|-----------|----------------|----------------------|---------|
| q_temp      | >= 20     | -53.1 and 14.1 | ss -40 C and ff 85 C | missed  |
| q_ring_temp | >= 20     | -53.3 and 14.4 | ss -40 C and ff 85 C | missed  |
| ugf1_temp   | >= 80 MHz | 72.3 MHz       | ss -40 C             | missed  |
| ugf2_temp   | >= 80 MHz | 70.5 MHz       | ss -40 C             | missed  |
| pm1_temp    | >= 55 deg | 60.2 deg       | ff -40 C             | met     |
| pm2_temp    | >= 55 deg | 59.6 deg       | ff 85 C              | met     |

## 3. Reading

At ss and -40 C the input pair's source-gate drop leaves the tail PMOS 77 mV
of drain-source voltage, so the tails fall to 31 and 24 uA and the whole
current to 0.32 mA; the resonator's poles lie in the right half-plane. At ff
and 85 C the constant-gm reference raises the current to 1.42 mA and the
opamps' gain falls to 25 to 35 dB, which damps the resonator past Q = 20.
Both readings come from `signoff sim` runs of reson_op and ota1_op on the
schematic of trial 389 on the same day.
