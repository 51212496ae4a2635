<!-- =============================================================================
     doc/sizing.md
     Least-area sizing of the resonator: method and runs
     ============================================================================= -->

# make size: least-area sizing of the resonator

## 1. Function

`make size` (`lugsize.optimise`) minimises the resonator's area model
(`lugsize.area`) subject to every binding row of the specification at tt, ss
and ff, the project's rows, and q, q_ring, current, ugf and pm at the four
conditions of the temperature study. It starts from the hand sizing, which it
enqueues as its first trial, draws the rest with optuna's TPE sampler under a
fixed seed and a fixed trial count, and writes the winner to
`design/winner.json`. `make cells` then renders `cells/*.spice` from the winner,
and `make verify` (`lugsize.verify`), which shares no code with the optimiser's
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
| capacitor_units  | 7 to 14        | MIM units of C1 and C2; R follows for f0                    |
| f0_trim          | 0.97 to 1.03   | R over the value f0 asks                                    |
| damping_ratio    | 22 to 45       | RQ over R                                                   |
| zero_um          | 0.5 to 1.6     | length of the RZ unit                                       |
| bias_resistor_um | 6.0 to 7.8     | length of the two RB units                                  |
| vcm_v            | 0.40 to 0.45   | common-mode reference                                       |
| resistor_units   | 2 to 3         | f0 units a side, all-rows only (least-area: 2)              |

The all-rows variant also widens capacitor_units to 7 to 18.

## 3. Constraints

Each constraint is the worst-condition margin that `lugsize.corners` takes,
with the guard bands below. ugf and pm at the corners also carry the losses to
extraction of the sign-off run of the resonator release (ugf 14.7 and 15.8 %,
pm 4.9 and 9.8 deg for ota1 and ota2), because the opamp rows are judged on
the extracted opamps.

| Constraint        | Corners (tt, ss, ff)               | Study conditions |
|-------------------|------------------------------------|------------------|
| f0                | 4.90 to 5.10 MHz at tt             |                  |
| f0_mismatch       | abs(f0/5 MHz - 1) + 4 sigma <= 3 % |                  |
| f0_unit_area      | f0 resistor string >= 2 x 21.5 um2 |                  |
| q, q_ring         | >= 22.2                            | >= 20            |
| current           | <= 1.425 mA                        | <= 1.5 mA        |
| ugf1, ugf2        | >= 103.2, 104.5 MHz                | >= 88 MHz        |
| pm1, pm2          | >= 62.9, 67.8 deg                  | >= 55 deg        |
| cmfb_pm1, cmfb_pm2 | >= 48 deg                         |                  |
| supply1, supply2  | within 14.25 %                     |                  |
| saturation1, saturation2 | >= 50 mV                    |                  |
| bias_start_branch | <= 1 %                             | <= 1 %           |
| bias_start        | within 5 %                         |                  |
| noise (all-rows)  | <= 30 uV rms                       |                  |
| f0_sigma (all-rows) | <= 1 %, model                    |                  |

sigma is the f0 mismatch model: each R and C unit's kit mismatch
(0.0464/sqrt(w l) for the xhigh_po body, 0.0047/sqrt(w l) for the MIM), each
side a string of units and the two sides averaged, times 1.68. That factor is
the 40-sample run of signoff over the model for the hand sizing (0.53 %
against 0.32 %); the rest is the opamps' and the bias cell's mismatch, which
moves fu and f0 with it (`tests/test_optimise.py`).

## 4. Evaluation

A trial runs in three stages (`lugsize.sim`), each corner or condition in one
ngspice process through spicelib that sources every bench of the stage.

| Stage     | Runs                                                              | Who             |
|-----------|-------------------------------------------------------------------|-----------------|
| ac        | opamp AC, CMFB and op benches, reson_ac, reson_op's op with the start-up branch | every trial |
| transient | ring-down of reson_tran everywhere, forced start of reson_op at the corners | a trial that holds every ac constraint and is smaller than the best proven |
| final     | every committed bench whole                                       | the smallest proven trials, until one holds every constraint |

A trial that does not run the transient stage carries its signed ac q in
place of q_ring, which agreed within 1.2 % in the resonator release. A failed
simulation or measure completes the trial with a violation of 1,000 on every
constraint and counts it. With more than one worker, trials complete in an
order the seed does not fix, so two runs may differ.

## 5. Runs

Three full runs were made on this machine (Linux x86_64, 8 cores, ngspice 45).
The first least-area run, of 400 trials, read the CMFB and op benches with the
committed bias cell instead of each candidate's (`doc/design_review.rst`
section 7); its winner of 39,381 um2 was discarded, and its record is not
kept. The second least-area run, after the fix, is the committed winner. The
least-area run is reported below.

<!-- winner least-area: generated by lugsize.optimise --doc; do not edit -->
The run below is `python -m lugsize.optimise --trials 400 --seed 20261219 --jobs 8 --variant
least-area`, written to `design/winner.json`. It took 28.8 min for 400 trials on 8 workers,
34.25 s per evaluation on one core, with 16080 bench runs; 2 trials failed to simulate, 173 held
every constraint and 11 ran the transient stage. The winner, trial 144, has an area model of
42,008 um2 against 44,434 um2 for the hand sizing; its passives draw 12,300 um2 before packing,
against a passive floor of 10,185 um2 at 5 MIM units a capacitor.

The winner's figures from its final run are listed below, at the signed-off corners and at the
study's four conditions, where the xhigh_po body drift is applied.

| Figure      | tt        | ss        | ff        | high_cold | high_hot  | low_hot   | low_cold  |
|-------------|-----------|-----------|-----------|-----------|-----------|-----------|-----------|
| f0 MHz      |     5.034 |     3.859 |     6.769 |     3.262 |     4.495 |     7.638 |     5.801 |
| q           |      44.6 |      37.6 |      64.9 |      65.1 |      27.2 |      29.1 |     178.7 |
| q_ring      |      44.9 |      38.0 |      64.5 |      64.8 |      27.4 |      29.2 |     180.1 |
| current mA  |     0.849 |     0.809 |     0.815 |     0.404 |     1.112 |     1.485 |     0.548 |
| ugf1 MHz    |     213.8 |     170.0 |     264.9 |     124.5 |     202.3 |     284.6 |     192.8 |
| ugf2 MHz    |     164.6 |     132.2 |     199.8 |      92.6 |     162.9 |     226.2 |     142.0 |
| pm1 deg     |      70.1 |      73.3 |      66.8 |      79.1 |      72.1 |      60.1 |      69.3 |
| pm2 deg     |      77.3 |      80.4 |      73.7 |      83.8 |      79.9 |      68.3 |      74.2 |

The predicted figures of the faulted rows, from the winner's record, are these:

| Fault                     | Row | Predicted                         |
|---------------------------|-----|-----------------------------------|
| half_miller_capacitor_q   | q   | tt 28.6, ss 26.0, ff 34.3         |
| half_integrating_resistor | f0  | 6.14 MHz at tt                    |
| open_feedback_resistor    | f0  | 3.58 MHz at tt                    |
<!-- end of winner least-area -->

## 6. Area model

`lugsize.area` adds each device's drawn box in the layout generator's own
geometry (fingers with their shared contacts and a dummy, resistor units with
their heads, MIM units with their vias and spacing) and multiplies by a
packing factor. The factor, 2.417, is fitted to the two opamp layouts of the
resonator release's sign-off run (`signoff run`, ota1 5,433.1 and ota2
5,505.6 um2 drawn from the hand sizing), where the model lands within 1.7 % of
each. The resonator has no layout yet, so its capacitor grid and resistor
arrays take the opamps' factor; the area row is judged on the layout alone,
and the factor is fitted to it when the resonator is drawn. The passive floor
is the least drawn area of the resonator's passives that f0 and the mismatch
rows allow (and the noise row, for all-rows): 10,185 um2 at five MIM units a
capacitor for least-area, 13,444 um2 at eleven for all-rows (`python -m
lugsize.area` on the hand sizing).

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
is rendered from. The hand sizing misses its noise row at ss (32.3 uV rms),
and the least-area winner by 0.02 uV. Three attempts of 200 trials were made
on this machine; they are listed below, each with its nearest trial.

| Attempt | Seed     | Space                                   | Held every constraint | Nearest trial                            |
|---------|----------|-----------------------------------------|-----------------------|------------------------------------------|
| 1       | 20261219 | as least-area                           | none                  | 84, 47,945 um2: noise 30.04 uV at worst  |
| 2       | 20261220 | as least-area                           | none                  | 161, 39,695 um2: noise by 0.81 uV, q by 0.76 |
| 3       | 20261221 | three f0 units a side, up to 18 MIM units | none                | 47, 44,294 um2: f0_mismatch by 0.006     |

Attempt 1 ran before a failed all-rows run wrote its nearest trial, so its
record is the run's log, whose lines give each trial's worst constraint only;
attempts 2 and 3 wrote `design/winner_all_rows.json`, and the last of them is
reported below. Attempt 3's nearest trial holds the noise row with three f0
units a side and ten MIM units, and misses only the f0 mismatch window, by
0.6 % of f0: the shorter units spread more. The variant is therefore near
feasible rather than out of reach, and stands in `signoff/pending` under
`size:all_rows`.

<!-- winner all-rows: generated by lugsize.optimise --doc; do not edit -->
The run below is `python -m lugsize.optimise --trials 200 --seed 20261221 --jobs 8 --variant
all-rows`, written to `design/winner_all_rows.json`. It took 14.4 min for 200 trials on 8
workers, 33.79 s per evaluation on one core, with 8600 bench runs; 0 trials failed to simulate.
No trial held every constraint. The nearest, trial 47, of 44,294 um2, misses f0_mismatch by
0.0061.
<!-- end of winner all-rows -->
