<!-- =============================================================================
     doc/sizing.md
     Least-area sizing of the resonator: method and runs
     ============================================================================= -->

# make size: least-area sizing of the resonator

## 1. Function

`make size` (`lugsize.sizing.optimise`) minimises the resonator's area model
(`lugsize.sizing.area`) subject to every binding row of the specification at tt, ss
and ff, the project's rows, and q, q_ring, current, ugf and pm at the four
conditions of the temperature study. It starts from the hand sizing, which it
enqueues as its first trial, draws the rest with optuna's TPE sampler under a
fixed seed and a fixed trial count, and writes the winner to
`design/winner.json` and its planned supply ratios to `design/supply.toml`
(section 10). `make cells` then renders `cells/*.spice` from the winner,
and `make verify` (`lugsize.checks.verify`), which shares no code with the optimiser's
runner, reruns the committed benches on them and compares every figure.

## 2. Variables

Each trial applies the variables below to the hand sizing. The input pairs'
widths follow the bias output ratios at the reference's current density, and
the stage-2 loads follow the stage-2 pair.

| Variable         | Range          | Sets                                                        |
|------------------|----------------|-------------------------------------------------------------|
| output1_m, output2_m | 5 to 8     | fingers of each bias output (reference 6): IBIAS, tail, pair |
| miller1_um, miller2_um | 8 to 14  | side of each opamp's CC                                     |
| nulling1, nulling2 | 0.7 to 1.4   | RC over the hand sizing's                                   |
| stage2_1, stage2_2 | 0.8 to 1.4   | stage-2 fingers over the hand sizing's                      |
| capacitor_units  | 8 to 14, even  | MIM units of C1 and C2; R follows for f0                    |
| f0_trim          | 0.97 to 1.03   | R over the value f0 asks                                    |
| damping_ratio    | 22 to 45       | RQ over R                                                   |
| zero_um          | 0.5 to 1.6     | length of the RZ unit                                       |
| bias_resistor_um | 6.0 to 7.8     | length of the two RB units                                  |
| vcm_v            | 0.40 to 0.45   | common-mode reference                                       |
| resistor_units   | 2 to 3         | f0 units a side, all-rows only (least-area: 2)              |

The all-rows variant also widens capacitor_units to 8 to 18, even. The
layout splits each capacitor into two equal columns, so the units are drawn
in steps of two, and the hand sizing's 11 go up to 12 in the first trial
(section 9).

## 3. Constraints

Each constraint is the worst-condition margin that `lugsize.sizing.corners` takes,
with the guard bands below. At the corners f0, q, q_ring, ugf and pm also
carry the moves to extraction of the layout release's sign-off run, since
those rows are judged on the extracted resonator (section 9): f0 -0.55 %,
1/q +0.0028, pm 9.8 and 11.9 deg for ota1 and ota2, and ugf 14.7 and 15.8 %,
the resonator release's losses, which are larger than the layout release's.
The all-rows noise bound carries the own extraction's move of trial 389's
noise, 1.78 uV rms at ss, the largest of the three corners in the sign-off
run of the two-core CI run on 3aa5472. The constraints and their bounds are
listed below.

| Constraint               | Corners (tt, ss, ff)                      | Study conditions |
|--------------------------|-------------------------------------------|------------------|
| f0                       | 4.927 to 5.128 MHz at tt                  |                  |
| f0_mismatch              | abs(0.9945 f0/5 MHz - 1) + 4 sigma <= 3 % |                  |
| f0_unit_area             | f0 resistor string >= 2 x 21.5 um2        |                  |
| q, q_ring                | >= 23.7                                   | >= 20            |
| current                  | <= 1.425 mA                               | <= 1.5 mA        |
| ugf1, ugf2               | >= 103.2, 104.5 MHz                       | >= 88 MHz        |
| pm1, pm2                 | >= 67.8, 69.9 deg                         | >= 55 deg        |
| cmfb_pm1, cmfb_pm2       | >= 48 deg                                 |                  |
| supply1, supply2         | ratio within 14.25 % of the ratio at tt   |                  |
| saturation1, saturation2 | >= 50 mV                                  |                  |
| bias_start_branch        | <= 1 %                                    | <= 1 %           |
| bias_start               | within 5 %                                |                  |
| noise (all-rows)         | <= 28.22 uV rms (30 less 1.78)            |                  |
| f0_sigma (all-rows)      | <= 1 %, model                             |                  |

The supply rows judge each opamp's supply current over the IBIAS it receives
against a planned ratio. A candidate has no plan yet, so its ratio at each
corner is held against its own at tt, which is the plan its win would write
(section 10).

sigma is the f0 mismatch model: each R and C unit's kit mismatch
(0.0464/sqrt(w l) for the xhigh_po body, 0.0047/sqrt(w l) for the MIM), each
side a string of units and the two sides averaged, times 1.68. That factor is
the 40-sample run of signoff over the model for the hand sizing (0.53 %
against 0.32 %). The rest is the opamps' and the bias cell's mismatch, which
moves fu and f0 with it. On the committed winner the calibrated model gives
0.514 % against 0.456 % from the 40 f0_mc samples of the sign-off run of
`make check` on commit 67ba425 (2026-12-20), a ratio of 0.89, and `tests/sizing/test_optimise.py` holds that ratio
within a factor of the square root of 2 either way.

## 4. Evaluation

A trial runs in three stages (`lugsize.benches.sim`), each corner or condition in one
ngspice process through spicelib that sources every bench of the stage.

| Stage     | Runs                                                                                          | Who                                                                        |
|-----------|-----------------------------------------------------------------------------------------------|----------------------------------------------------------------------------|
| ac        | opamp AC, CMFB and op benches, reson_ac, reson_op                                             | every trial                                                                |
| transient | the ac stage at the temperature conditions; reson_tran everywhere, reson_start at the corners | a trial that holds every ac constraint and is smaller than the best proven |
| final     | every committed bench whole, at the corners and every condition                               | the smallest proven trials, until one holds every constraint               |

A trial that does not run the transient stage carries its signed ac q in
place of q_ring, which agreed within 1.2 % in the resonator release. A failed
simulation or measure completes the trial with a violation of 1,000 on every
constraint and counts it. With more than one worker, trials complete in an
order the seed does not fix, so two runs may differ.

## 5. Runs

Three least-area runs of 400 trials were made on this machine (Linux x86_64,
8 cores, ngspice 45). The first read the CMFB and op benches with the
committed bias cell instead of each candidate's (`doc/design_review.rst`
section 7); its winner of 39,381 um2 was discarded, and its record is not
kept. The second, after the fix, gave trial 144, which the layout release
drew and signed off; its record is kept as `design/layout_release.json`. The
third, after the guard bands were recalibrated to that layout's extraction
(section 9), is the committed winner and is reported below.

<!-- winner least-area: generated by lugsize.sizing.optimise --doc; do not edit -->
The run below is `python -m lugsize.sizing.optimise --trials 400 --seed 20261219 --jobs 5
--variant least-area`, written to `design/winner.json`. It took 43.6 min for 400 trials on 5
workers, 32.34 s per evaluation on one core, with 16520 bench runs. Of its trials 0 failed to
simulate, 235 held every constraint they ran (q standing in for q_ring until the transient
stage) and 20 ran the transient stage. The winner, trial 375, has an area model of 38,785 um2
against 41,035 um2 for the hand sizing. Its passives draw 12,233 um2 before packing, against a
passive floor of 10,186 um2 at 5 MIM units a capacitor.

The winner's figures are listed below, at the signed-off corners and at the study's four
conditions, where the xhigh_po body drift is applied. They come from `python -m
lugsize.sizing.optimise --refresh design/winner.json` of 2026-12-20, which reran the winner's
record because reson_tran counts the ring's crossings of the late window's midpoint, since a
small differential offset of the extraction ended the zero crossings of a heavily damped ring at
ff and 85 C.

| Figure      | tt        | ss        | ff        | high_cold | high_hot  | low_hot   | low_cold  |
|-------------|-----------|-----------|-----------|-----------|-----------|-----------|-----------|
| f0 MHz      |     5.062 |     3.879 |     6.808 |     3.282 |     4.503 |     7.612 |     5.834 |
| q           |      34.8 |      29.6 |      47.7 |      45.9 |      21.2 |      21.2 |      92.8 |
| q_ring      |      34.5 |      30.0 |      47.9 |      45.0 |      21.4 |      21.4 |      93.0 |
| current mA  |     0.799 |     0.761 |     0.768 |     0.382 |     1.042 |     1.392 |     0.518 |
| ugf1 MHz    |     191.5 |     152.0 |     236.8 |     113.5 |     175.5 |     232.4 |     171.5 |
| ugf2 MHz    |     220.1 |     181.7 |     252.3 |     118.1 |     226.6 |     264.8 |     165.6 |
| pm1 deg     |      74.0 |      77.3 |      70.5 |      82.4 |      76.9 |      66.1 |      72.0 |
| pm2 deg     |      81.3 |      84.4 |      79.2 |      93.3 |      81.5 |      73.9 |      82.9 |
| gain1 dB    |      43.6 |      42.0 |      45.2 |      46.3 |      36.3 |      31.5 |      45.6 |
| gain2 dB    |      47.1 |      46.1 |      48.2 |      48.8 |      42.2 |      38.6 |      48.3 |

The second table gives the same figures at the temperature conditions, each locked corner at the
other of -40 and 85 C.

| Figure      | tt_at_m40 | tt_at_85  | ss_at_m40 | ff_at_85  |
|-------------|-----------|-----------|-----------|-----------|
| f0 MHz      |     5.031 |     5.024 |     3.789 |     6.595 |
| q           |      70.6 |      22.6 |    -170.3 |      14.6 |
| q_ring      |           |           |           |           |
| current mA  |     0.511 |     1.025 |     0.317 |     1.413 |
| ugf1 MHz    |     152.0 |     194.7 |      86.1 |     224.4 |
| ugf2 MHz    |     148.6 |     246.9 |      76.2 |     308.9 |
| pm1 deg     |      75.7 |      73.1 |      77.1 |      69.3 |
| pm2 deg     |      87.0 |      76.8 |      87.6 |      70.5 |
| gain1 dB    |      45.7 |      36.6 |      44.3 |      29.4 |
| gain2 dB    |      48.3 |      42.4 |      46.8 |      38.0 |

The predicted figures of the faulted rows, from the winner's record, are these:

| Fault                     | Row | Predicted                         |
|---------------------------|-----|-----------------------------------|
| half_miller_capacitor_q   | q   | tt 23.0, ss 20.9, ff 27.0         |
| half_integrating_resistor | f0  | 6.23 MHz at tt                    |
| open_feedback_resistor    | f0  | 3.63 MHz at tt                    |
<!-- end of winner least-area -->

## 6. Area model

`lugsize.sizing.area` adds each device's drawn box in the layout generator's own
geometry (fingers with their shared contacts and a dummy, resistor units with
their heads, MIM units with their vias and spacing) and multiplies by a
packing factor. The opamps' factor covers ota1, ota2 and the bias cell, and
the resonator has its own for its passives, RB and the three cells.

Both factors are fitted to the drawn outlines of the layout release's
record, the trial-144 winner kept as `design/layout_release.json`. They are
tested on the committed winner, trial 389, which the fit never saw. The
outlines are the bounding boxes of the layout generator's plans of both
records, the boxes that signoff's area figures read.
`make drawn-area AREA_OUT=design/drawn_area.toml` writes them to
`design/drawn_area.toml`. `make` writes the same file into `build/rebuilt/`,
and signoff's rebuilt check compares the two, so a generator change that
moves an outline fails the run until the file is rewritten. Both records are
measured with the current generator, which ties the opamp rings on one side
(`doc/design_review.rst`, finding 23), so the release's outlines are not
those of its own sign-off run.

The fit and the test are given in the following table, from
`python -m lugsize.area --record design/winner.json` on commit ca6deec,
2026-12-20. The tests hold each prediction to 3 %, inside the 3.7 % by which
the winner's 38,521 um2 stays under the 40,000 um2 area row.

| Cell      | Factor | Trial 144 drawn um2 | Trial 389 model um2 | Trial 389 drawn um2 | Error   |
|-----------|--------|---------------------|---------------------|---------------------|---------|
| ota1      | 2.5209 | 6,209.6             | 6,112.0             | 6,061.8             | +0.8 %  |
| ota2      | 2.5209 | 5,510.4             | 5,946.5             | 5,859.9             | +1.5 %  |
| bias      | 2.5209 | 1,020.4             | 939.8               | 1,055.9             | -11.0 % |
| resonator | 2.2280 | 38,721.2            | 38,726.6            | 38,520.7            | +0.5 %  |

The opamps' factor does not carry over to other cells. On the bias cell it
errs by -11.0 %, and fitted to trial 389's own opamps (2.4923) it gives that
resonator 43,322 um2, +12.5 % over its drawn outline. Both stand as listed
misses of the area tests. The resonator's area, which the optimiser
minimises, takes its own factor and no cell's.

The passive floor is the least drawn area of the resonator's passives that
f0 and the mismatch rows allow (and the noise row, for all-rows), over every
unit count: 10,185 um2 at five MIM units a capacitor for least-area, 13,444
um2 at eleven for all-rows (`python -m lugsize.sizing.area` on the hand sizing).

## 7. Limits of this release

The winner's record keeps the hand sizing's opamp predictions (the tables
`predicted` and `vcm_window`) for the hand sizing's sizes; its damping tables
and the bias cell's predictions are those of the winner. The all-rows variant
adds the noise and f0_sigma rows; gain1, gain2 and f0_corners are not
constraints of either variant, since no sizing of this topology reaches them
(`signoff/pending`, rows size:all_rows and stretch). A run's wall
time and seconds per evaluation are recorded, never gated.

## 8. All-rows variant

`--variant all-rows` adds the noise row at tt, ss and ff and the f0_sigma row
by the mismatch model, and writes `design/winner_all_rows.json`, which no cell
is rendered from. The hand sizing misses its noise row at ss (32.3 uV rms).
The least-area winner, trial 389, misses no all-rows constraint by its own
figures, as read by `python -m lugsize.optimise --margins --variant all-rows`
on commit ef390d7 (2026-12-20). Its least margins are listed below.

| Constraint  | Bound                       | Margin         |
|-------------|-----------------------------|----------------|
| f0_sigma    | <= 0.01, model              | +0.0049        |
| f0_mismatch | <= 3 % of f0                | +0.0059        |
| noise       | <= 28.22 uV rms, ss (worst) | +0.07 uV rms   |

Three attempts of 200 trials were made on this machine, before the noise
bound carried its extraction move; they are listed below, each with its
nearest trial.

| Attempt | Seed     | Space                                   | Held every constraint | Nearest trial                            |
|---------|----------|-----------------------------------------|-----------------------|------------------------------------------|
| 1       | 20261219 | as least-area                           | none                  | 84, 47,945 um2: noise 30.04 uV at worst  |
| 2       | 20261220 | as least-area                           | none                  | 161, 39,695 um2: noise by 0.81 uV, q by 0.76 |
| 3       | 20261221 | three f0 units a side, up to 18 MIM units | none                | 47, 44,294 um2: f0_mismatch by 0.006     |

Attempt 1 ran before a failed all-rows run wrote its nearest trial, so its
record is the run's log, whose lines give each trial's worst constraint only;
attempts 2 and 3 wrote `design/winner_all_rows.json`, and the last of them is
reported below. Attempt 3's nearest trial held the noise row as it was
bounded then, 30 uV rms with no extraction move, with three f0 units a side
and ten MIM units. It missed only the f0 mismatch window, by 0.6 % of f0,
since the shorter units spread more. No all-rows run has been made since the
bound took the move, and the variant stands in `signoff/pending` under
`size:all_rows` until one writes its winner.

<!-- winner all-rows: generated by lugsize.sizing.optimise --doc; do not edit -->
The run below is `python -m lugsize.optimise --trials 200 --seed 20261221 --jobs 8 --variant
all-rows`, written to `design/winner_all_rows.json`. It took 14.4 min for 200 trials on 8
workers, 33.79 s per evaluation on one core, with 8600 bench runs; 0 trials failed to simulate.
No trial held every constraint. The nearest, trial 47, of 44,294 um2, misses f0_mismatch by
0.0061.
<!-- end of winner all-rows -->

## 9. Rerun after the layout's extraction

### 9.1 Moves to extraction

The layout release laid out the resonator whole and signed it off on its
"rc" extraction (`signoff run signoff/resonator.toml`, signoff 1.6c,
2026-12-20, on the cells of trial 144); its opamp benches carry the
resonator's wiring at their ports from `design/parasitics.toml`. Where
extraction moved a row, the guard bands of `lugsize.sizing.optimise` were
recalibrated and the study was rerun. The moves, trial 144's own figures in
its record against that run, are listed below.

| Row                   | Schematic           | Extracted           | Move                                  |
|-----------------------|---------------------|---------------------|---------------------------------------|
| pm1, ff (worst)       | 66.77 deg           | 56.97 deg           | -9.8 deg (guard held 4.9)             |
| pm2, ff (worst)       | 73.69 deg           | 61.83 deg           | -11.9 deg (guard held 9.8)            |
| ugf1, ss (worst)      | 170.0 MHz           | 145.2 MHz           | x 0.854 (guard held 1 - 0.147)        |
| ugf2, ss (worst)      | 132.2 MHz           | 113.5 MHz           | x 0.858 (guard held 1 - 0.158)        |
| q tt, ss, ff          | 44.60, 37.64, 64.90 | 40.82, 34.81, 58.16 | 1/q +0.0021, +0.0022, +0.0018         |
| q_ring tt, ss, ff     | 44.91, 37.97, 64.52 | 40.45, 34.35, 58.77 | 1/q +0.0025, +0.0028, +0.0015         |
| f0 tt                 | 5.034 MHz           | 4.775 MHz           | -5.1 %; -0.55 % without the MIM fault |
| cmfb_pm1, cmfb_pm2 ff | 53.37, 60.41        | 57.88, 55.49        | none needed for 45 + 3 deg            |

Of f0's -5.1 %, -4.6 % is Magic's extraction deck counting metal 4 over
metal 3 inside each MIM unit, a fault of the tool; the former `make
mimcheck` (branch mimcheck), the project's own check without it, gave
5.007 MHz, -0.55 %.

### 9.2 Recalibrated guards

Each move names its run in the `run` key of its table in `design/settings.toml`; the
bounds the optimiser now holds at the signed-off corners are these:

| Constant                | Before       | After                                   | Bound held                       |
|-------------------------|--------------|-----------------------------------------|----------------------------------|
| EXTRACTED_PM            | 4.9, 9.8 deg | 9.8, 11.9 deg                           | pm1 >= 67.8, pm2 >= 69.9 deg     |
| UGF_LOSS, EXTRACTED_UGF | 14.7, 15.8 % | the larger of old and new: 14.7, 15.8 % | ugf1 >= 103.2, ugf2 >= 104.5 MHz |
| EXTRACTED_INVERSE_Q     | none         | 0.0028                                  | q, q_ring >= 23.7 (was 22.2)     |
| EXTRACTED_F0            | none         | -0.55 %                                 | f0 4.927 to 5.128 MHz at tt      |

The f0 window is the row's 4.85 to 5.15 MHz less GUARD_F0 (1 %), divided by
0.9945, so that the extracted f0 lands within 4.90 to 5.10 MHz. The f0
mismatch window takes the same shift on its centre, since f0_mc binds on the
extraction too. The study conditions keep their bounds (q 20, pm 55 deg, ugf
88 MHz). Under the new guards trial 144 misses pm1 by 1.0 deg at ff.
`tests/sizing/test_optimise.py` holds a case just inside and just outside each new
bound.

### 9.3 Even capacitor units

The resonator's layout splits each capacitor into two equal columns, so
capacitor_units is drawn from 8 to 14 in steps of two (8 to 18 for
all-rows), and the hand sizing's 11 units go up to 12 in the enqueued first
trial, with R following for f0. `tests/sizing/test_optimise.py` draws the space of
both variants and finds only even values.

### 9.4 Run

The study ran as `make size TRIALS=400 WORKERS=6` on the shared machine,
whose load stood near 12 over its 8 cores; its figures are listed below.

| Figure                     | Value                                                                                   |
|----------------------------|-----------------------------------------------------------------------------------------|
| command                    | `python -m lugsize.optimise --trials 400 --seed 20261219 --jobs 6 --variant least-area` |
| trials, failed to simulate | 400, 9                                                                                  |
| held every constraint run  | 212                                                                                     |
| ran the transient stage    | 21                                                                                      |
| winner                     | trial 389                                                                               |
| area model                 | 38,489 um2 (hand sizing: 40,706 um2)                                                    |
| passives before packing    | 12,226 um2                                                                              |
| wall time                  | 49.3 min, 43.54 s per evaluation on one core                                            |
| bench runs                 | 15,850                                                                                  |
| make verify                | PASS at tt, ss and ff: all 159 figures of 30 runs agree                                 |

`make verify` now runs each command bench as signoff's command and reads
every figure it prints, so `make check` on the package by stage compared 171
figures of the same 30 runs, and all agreed.

Trial 144, the previous winner, models 38,721 um2 with the packing factors
fitted to its own outlines (section 6), and 42,008 um2 in its own run, which
took the opamps' factor for the whole resonator; trial 389 is 5 um2 larger
by the same model and holds the recalibrated guards. Its devices against
trial 144's are listed below.

| Device                     | Trial 144                | Trial 389                |
|----------------------------|--------------------------|--------------------------|
| C1, C2 MIM units           | 10                       | 10                       |
| R (RIN, RI2, RFB)          | 14,654 ohm, 2 x 10.17 um | 14,525 ohm, 2 x 10.08 um |
| RQ, units a side           | 13 x 19.04 um            | 11 x 19.80 um            |
| RZ unit length             | 0.76 um                  | 0.85 um                  |
| RB unit length             | 6.36 um, 9,199.5 ohm     | 6.44 um, 9,314.1 ohm     |
| bias outputs ota1, ota2, m | 7, 5                     | 8, 6                     |
| CC ota1, ota2, side        | 11.6, 11.8 um            | 13.3, 12.9 um            |
| RC ota1, ota2, length      | 2.14, 4.06 um            | 2.22, 4.81 um            |
| input pair ota1, ota2, m   | 22, 16                   | 24, 18                   |
| stage 2 ota1, ota2, m      | 12, 8                    | 8, 8                     |
| VCM                        | 0.44 V                   | 0.44 V                   |
| current at tt              | 0.849 mA                 | 0.803 mA                 |

Its closest constraints are pm1 at ff (68.7 deg, 0.9 deg over 67.8), the
current at low_hot (1.400 mA of 1.5), q at low_hot (21.7, 1.7 over 20) and
f0_mismatch (0.006 of f0). The winner was then laid out whole, and its
sign-off run on the own extraction is given in section 5 of the datasheet of
the resonator and its bias cell.

After `make parasitics` wrote `design/parasitics.toml` from trial 389's own
layout, `make refresh` (`python -m lugsize.optimise --refresh
design/winner.json`) reran the winner's record on every bench without a
search and rewrote its figures, margins and damping tables in
`design/winner.json`, moving ugf2 by +0.7 to +1.4 %, ugf1 by -0.3 to -0.5 %
and pm1 at ff to 68.2 deg, 0.4 deg over its 67.8 deg bound.

### 9.5 Third attempt, not finished

The sign-off run of trial 389 extracted every cell "rc", where the moves of
section 9.1 came from a run that held the opamps as "c". Wire resistance
moved the supply rows by -1.8 to -2.3 points against the schematic (ota1
-13.27 to -15.09 % at ss and -12.48 to -14.80 % at ff; ota2 1.94 to -0.30 %
at ff), and supply1 missed its row by 0.09 points at ss. A third attempt that
raises the lower supply bound the optimiser holds by those moves (2.32 and
2.24 points, to -11.93 and -12.01 %) was started with 8 workers and stopped
after 194 of its 400 trials, so that the release's CI run keeps its hour.
No winner came of it, and trial 389 stays. The supply rows were then
redefined against a planned ratio (section 10), under which both are met on
the own extraction, and the supply1 row of `signoff/pending` was removed.

### 9.6 Warm start

With the recalibrated guards the hand sizing misses pm2 by 2.5 deg, and the
16-trial study that CI then ran found no candidate that holds them. The study
now runs the committed winner's variables as its second trial, after the
hand sizing's, so a short study holds one candidate that meets the guards
(`python -m lugsize.optimise --trials 4 --jobs 4`: trial 1, the committed
winner, proven at 38,489 um2).

## 10. Supply plan

Rows supply1 and supply2 judge each opamp's supply ratio, its VDD current
plus IBIAS over IBIAS in one operating point, against the planned ratio of
`design/supply.toml` (`lugsize.netlist.supply`). The constant-gm reference moves with
the corner and RB, and each branch of the opamp follows it by its mirror
ratio, so the ratio holds where the current does not. The row read the
current against the record's planned current before: the hand plan's own
error (-9.0 % for ota1 at tt) and the reference's move with the corner added
up to -13.27 % at ss on the schematic and -15.09 % on the extraction.

The optimiser writes the plan once, when it chooses the winner, beside the
file it writes: `design/supply.toml` for `make size`, `build/size/supply.toml`
for the short study of CI. The plan is the winner's own ratio in its final
run on the schematic at tt, the nominal point, from which the extraction's
and the corners' moves stay visible as errors. `make cells` renders it into
the op benches, and the faults, which patch `design/winner.json`, leave it
as it is. Trial 389, sized before plans were written, was given its file by
`make supply-plan` (`python -m lugsize.optimise --refresh design/winner.json
--supply-plan`), which reran its record on every bench: the other figures
moved by 0.011 % of their value or less, and the start-up errors near zero by
0.011 points or less. Its ratios are listed below, with the hand sum of the
record's mirror multipliers (IBIAS, MB3, tail, CMFB tail and stage 2:
1 + 1 + 6.4 + 1 + 25.6).

| Opamp | Planned ratio | Hand sum | IBIAS at tt | Supply at tt |
|-------|---------------|----------|-------------|--------------|
| ota1  | 30.5113       | 35.0     | 14.52 uA    | 0.4429 mA    |
| ota2  | 30.8618       | 35.0     | 10.93 uA    | 0.3375 mA    |

The tail and CMFB tail run at vds of 0.21 and 0.25 V against the 0.53 V of
their diode and carry 9 to 12 % under their multipliers, which puts the
ratio 12 to 13 % under the hand sum (`tests/netlist/test_supply.py`). The rows on
the schematic before and after the change read as follows.

| Row     | Before: tt, ss, ff %    | After: tt, ss, ff %     |
|---------|-------------------------|-------------------------|
| supply1 | -8.97, -13.27, -12.48   | 0.00, +2.26, -4.53      |
| supply2 | +6.36, +1.47, +1.94     | 0.00, +2.39, -4.80      |

## 11. Hand sizing

`make hand` (`lugsize/sizing/handsize.py`) gives the first design from the
specification and the gm/ID tables, and the optimiser starts from it. It
runs in the six steps below, and every figure it writes is an estimate that
the schematic simulation judges.

1. Resonator estimate. R comes from the noise row at ss, as the resistors'
   share of the noise power, and C from f0 with the finite-fu correction
   1/(1 + 1.5 f0/fu). C is rounded to whole MIM units and R trimmed to the
   rounded C, and RQ is Q_RATIO times R. Every resistor is a string of equal
   xhigh_po units.
2. Opamp load. Each output drives the resonator's branches, each ending in a
   replica of its real node. OUT1 also drives the next resonator's RIN,
   because that branch costs ota1 about 3 dB of gain in use.
3. Opamp. gm1 starts from the opamps' share of the noise, and CC from the
   unity-gain target at the slowest corner with an ideal second stage, never
   under the MIM floor. The branch current then rises until the unity-gain
   frequency holds at every corner, and the stage-2 current until the phase
   margin does. The output pole is p2 = (gm2 CC + GL (C1 + CC)) /
   (C1 CL + CC (C1 + CL)), with the load conductance GL of the resistive
   load. Its stage-1 node C1 in the denominator keeps the margin from
   reading about 7 degrees high. The nulling resistor's zero and the pole
   RC C1 are added.
4. VCM window. At each corner the window follows from |VGS| of the input
   pair and VDSAT of the tail and the output devices, and VCM is the middle
   of the window common to all corners.
5. Bias cell. The reference MR1 is a PMOS of the input pair's length at the
   pair's current density, so the pair's gm is a fixed multiple of the
   reference's. RB follows from the beta multiplier's equation
   |VGS|(I / W) - |VGS|(I / (K W)) = I RB, with |VGS| from the gm/ID
   tables. The same equation solved for I at each corner is the bias cell's
   hand model.
6. Damping budget. The opamp benches are simulated with the bias cell at
   every corner and study condition. The budget of the plan's damping
   section, evaluated with those ugf and gain values, sets RZ so that 1/Q
   is centred in its window over all the conditions. The resonator is then
   simulated at every condition, RZ is trimmed once by the simulated 1/Q,
   and the budget's Q is recorded beside the simulated Q.

## 12. Rows at -40 and 85 C and the opamp gain

### 12.1 Constraints

The optimiser holds the project rows at -40 and 85 C at the four temperature
conditions tt_at_m40, tt_at_85, ss_at_m40 and ff_at_85, each a locked corner
at the other temperature; ss at 85 C and ff at -40 C are the locked corners
themselves. A candidate runs them only once it holds every constraint of the
locked corners and the study's conditions and is smaller than the best
proven one, together with its transient stage. The guard bands are those of
the locked corners: q and q_ring at least 23.7, ugf at least 80 MHz times 1.10
over the extraction's loss (103.2 MHz for ota1, 104.5 MHz for ota2), and pm
at least 55 degrees plus 3 and the extraction's move (67.8 and 69.9 degrees).

The table below gives the rows' standing. A row marked out of reach in
`signoff/resonator.toml` is measured and printed by signoff, listed in
`signoff/pending`, and held only by the optimiser's temperature-rows
variant, which records the attempts; the least-area variant holds the rest.

| Row         | Standing                    | Held by                         |
|-------------|-----------------------------|---------------------------------|
| q_temp      | out of reach (section 12.3) | temperature-rows                |
| q_ring_temp | out of reach (section 12.3) | temperature-rows                |
| ugf1_temp   | out of reach (section 12.3) | temperature-rows                |
| ugf2_temp   | out of reach (section 12.3) | temperature-rows                |
| pm1_temp    | met                         | least-area and temperature-rows |
| pm2_temp    | met                         | least-area and temperature-rows |

### 12.2 Gain budget

The hand sizing writes each opamp's gain per stage in its predicted tables:
stage 1 is gm1 over the conductance of the pair, the load and RL, and stage 2
is gm2 over the conductance of its devices and the resonator's DC load.
`tests/sizing/test_gain_budget.py` compares them once with the ota benches of
the hand design at tt, reading stage 1 as `vdb(xdut.x1, xdut.x2)` at 10 Hz.
The table below gives that comparison, from its run of 2026-12-20.

| Opamp | Stage   | Hand (dB) | ngspice (dB) | Difference (dB) |
|-------|---------|-----------|--------------|-----------------|
| ota1  | stage 1 | 27.91     | 26.04        | +1.87           |
| ota1  | stage 2 | 16.51     | 17.51        | -1.00           |
| ota1  | whole   | 44.42     | 43.55        | +0.87           |
| ota2  | stage 1 | 27.91     | 25.98        | +1.93           |
| ota2  | stage 2 | 16.51     | 18.75        | -2.25           |
| ota2  | whole   | 44.42     | 44.73        | -0.31           |

The test holds each within 3 dB, so that a model off by a factor of 2 on
either stage fails. The damping budget of the hand sizing already reads the
simulated gain at each condition, and the gain is not raised here (section
12.3), so its model is unchanged.

Stage 1 is set by the PMOS pair at L = 1 um, whose gm/gds at gm/ID 12 is 50
in the tt table, beside the NMOS load at L = 0.5 um (64). The load is the
mirror of stage 2, so its length is tied to stage 2's, and RL is already
eight times the devices' resistance. Stage 2 gives 7.5 to 10.6 into the
resonator's resistors. 60 dB at ss asks about 18 dB more.

### 12.3 Attempts

Three attempts were made at the gain row, each a whole hand sizing
(`lugsize.sizing.handsize`) with one change to its plan, on 2026-12-20. The
figures are simulated with the bias cell at tt, ss and ff.

| Attempt | Change                               | gain1 / gain2 (dB)    | Outcome                                                                     |
|---------|--------------------------------------|-----------------------|-----------------------------------------------------------------------------|
| G1      | RL 16 times the devices' resistance  | 42.7-45.3 / 43.8-46.5 | sized; +0.3 to +0.5 dB, since the devices set stage 1                       |
| G2      | G1 with the input pair at L = 1.2 um | 43.9-46.4 / 45.0-47.6 | pm 59.9 and 57.4 deg at ff against 62; at the study's ugf 52.3 deg, no plan |
| G3      | G1 with the input pair at L = 2 um   | 46.3-48.9 / 50.5-53.1 | pm 27 to 38 deg at the corners; no plan                                     |

The pair's gate and drain area grow with the square of its length at a given
gm/ID, and its drain capacitance sits on stage 1's node, which sets the
second pole; at L = 2 um the margin is gone at the ugf that the study's
high_cold condition needs (88 MHz there means about 160 MHz at tt with the
constant-gm bias). More stage-2 current raises stage 2 only in proportion,
and the current at low_hot is already 1.2 to 1.4 mA of the 1.5 mA row. The
gain row is therefore out of reach in this topology: a cascoded stage 1 has
no headroom at 1.2 V with the pair's source-gate drop of about 0.68 V at ss
and -40 C. gain1 and gain2 are locked stretch rows, which can't carry
`out_of_reach` in the project's file; they stay printed and listed in
`signoff/pending` with these attempts.

Three attempts were made at the rows at -40 and 85 C. The table below gives
their best figures. Each has a short record in `doc/attempts/`, and the four
rows name the three records in their `out_of_reach`.

| Attempt | Design                                             | Worst figures                                                                      |
|---------|----------------------------------------------------|------------------------------------------------------------------------------------|
| T1      | trial 389, VCM 0.44 V, own extraction              | q -53.1 at ss -40 C and 14.1 at ff 85 C; ugf 72.3 / 70.5 MHz at ss -40 C           |
| T2      | trial 389 with VCM 0.40 V, schematic               | q 200.6 at ss -40 C but 10.1 at ff 85 C; ugf 96 / 94 MHz at ss -40 C               |
| T3      | optimiser, temperature-rows variant (section 12.4) | no candidate; nearest proven trial 57: q -106.8, ugf 89.0 / 80.3 MHz, pm1 64.4 deg |

The analysis is the same for each. At ss and -40 C the pair's source-gate
drop leaves the tail PMOS about 77 mV at VCM 0.44 V, the tails starve and
the resonator's poles cross into the right half-plane. Lowering VCM frees
the tail, but at 85 C the constant-gm reference raises the current about 4.5
times over ss -40 C and the opamps' gain falls to 25 to 35 dB. ota1's gain
then moves by 19.5 dB (44.3 dB at ss -40 C, 24.8 dB at ff 85 C with VCM
0.40 V), so the finite-gain term G/(w0 C A0) of the damping budget moves by a
factor of about 9, more than the window of 1/Q between Q = 23.7 and the
damping floor of Q = 250 (0.038 wide) holds beside the other terms. No VCM
and no damping ratio hold both ends; the remedy is the gain of section 12.2.

### 12.4 Optimiser attempt

The third attempt is the optimiser's temperature-rows variant, which holds
all six rows at the temperature conditions beside every other constraint:
`python -m lugsize.sizing.optimise --trials 120 --seed 20261222 --jobs 3
--variant temperature-rows`, written to `build/size/temperature_rows.json`
on 2026-12-20. It took 22.4 min for 120 trials on 3 workers, 33.39 s per
evaluation on one core, with 4,860 bench runs; no trial failed to simulate.
Two trials held every constraint at the corners and the study's conditions
and ran the temperature conditions, and neither held them. The nearest,
trial 57 (38,917 um2, VCM 0.41 V), missed q_temp by 130.5 (q -106.8 against
its guard of 23.7), q_ring_temp by 129.8, ugf2_temp by 24.2 MHz, ugf1_temp
by 14.2 MHz and pm1_temp by 3.4 degrees. An earlier run of the same command,
before the nearest trial was taken among the proven ones, proved 13 trials:
the least miss was ugf2_temp by 27.6 MHz and the other twelve missed q_temp
or q_ring_temp by 92 to 216, each a negative Q at a temperature condition.

### 12.5 Run time

The least-area rerun of section 5, which holds the rows at -40 and 85 C that
are in reach, took 43.6 min for 400 trials on 5 workers, 32.34 s per
evaluation on one core, against 43.54 s in the run before the start-up cases
left reson_tran. A proven candidate adds the ac stage at the four
temperature conditions to its transient stage, 60 to 180 s on one core in the
run's log. `bash .ci/run` on a clean clone of commit 850e907 with eight cores
took 23 min 20 s: `make all` 16 min (signoff's spec 425 s and faults 343 s),
the short study 3 min 37 s, `make verify` 12 s and the tests 2 min 46 s.
