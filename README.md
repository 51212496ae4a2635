# lugsize

lugsize sizes analog blocks for least area against a fixed specification. It
runs batch ngspice on the kit's per-corner models, writes the chosen design as
SPICE from jinja2 templates, lays it out with Magic Tcl generated from Python,
and hands the result to the machine's sign-off command.

The first block is the 5 MHz active-RC resonator of a single-path
frequency-translating bandpass delta-sigma modulator in SKY130 at 1.2 V, with
its two fully differential two-stage Miller opamps `ota1` and `ota2` and its
constant-gm bias cell `bias`. This release holds the resonator, its bias and
its opamps, sized for least area, with their benches and sign-off, and all
four cells laid out: the resonator's top cell places the opamps and the bias
cell as subcells beside its own resistor rows and common-centroid MIM grid.

## 1. Commands

The project has two commands.

| Command      | What it does                                                                                   |
|--------------|------------------------------------------------------------------------------------------------|
| `make`       | models, gm/ID tables, hand sizing and rebuilt views, layouts, own extraction, `signoff run`    |
| `make check` | `make`, the parasitics check, an 8-trial sizing study, `make verify`, the tests, the pending list |

Both create `.venv` and install what they use. On a fresh clone `make` ends
`SIGNOFF OPEN` (exit 0) while `signoff/pending` holds rows. `bash .ci/run`
installs the system packages and a fresh environment, then runs `make check`,
so CI runs `make` and `signoff run` once. `make check` prints the time at
which each of its stages starts.

Neither command rewrites a committed file, and on a clean clone `git status`
stays empty after `make check`. The hand sizing record, the cells and the
benches are rendered into `build/rebuilt/`, and signoff's rebuilt check
compares each with its committed copy, so a committed file that its generator
no longer writes the same fails the run. A designer rewrites the committed
files on purpose with `make hand HAND_OUT=design/hand.toml` and `make cells`,
and commits them.

The other targets are listed below.

| Target                 | What it does                                                                                         |
|------------------------|------------------------------------------------------------------------------------------------------|
| `models`               | per-corner model includes in `build/models/`                                                         |
| `gmid`                 | gm/ID tables in `build/gmid/`                                                                        |
| `hand`                 | the hand sizing, simulated at every corner and study condition, into `build/rebuilt/design/hand.toml` (`HAND_OUT=design/hand.toml` for the committed record) |
| `cells`                | rewrites the committed `cells/*.spice` and every bench from the record                               |
| `rebuilt`              | the same into `build/rebuilt/`                                                                       |
| `drawn-area`           | the area model's drawn outlines, from the layout plans of the layout release and the winner, into `build/rebuilt/design/drawn_area.toml` (`AREA_OUT=design/drawn_area.toml` for the committed record) |
| `layout`               | `build/layout/*.mag` and `*.gds`, stamped with a fixed date, so that two runs write equal files      |
| `extracted`            | `signoff extract` of ota1, ota2 and the resonator, then the own netlists `build/extracted/*_own.spice` that signoff simulates |
| `signoff`              | `signoff run signoff/resonator.toml`                                                                 |
| `extraction-table`     | f0 and q of the resonator on Magic's netlist and on the own one, into section 5.1 of `doc/resonator.md` |
| `datasheet`            | the results table of `doc/opamp.md` from the last signoff run, and the sizing tables of `doc/opamp.md` and `doc/resonator.md` from the record |
| `study`                | the resistor temperature study of `doc/temperature_study.md`                                         |
| `size`                 | the least-area optimiser: `design/winner.json` and beside it `design/supply.toml`, the opamps' planned supply ratios (`TRIALS=8 SIZE_OUT=build/size/winner.json` for the short study of `make check`) |
| `supply-plan`          | gives a winner sized before plans existed its `design/supply.toml`, once                             |
| `refresh`              | reruns the winner's own record on every bench and rewrites its figures                              |
| `verify`               | reruns the committed benches on the committed cells against the winner's figures                     |
| `mc N=...`             | N fixed-seed mismatch samples of the extracted resonator through `signoff sim`, into `doc/mc.md`     |
| `parasitics`           | `design/parasitics.toml`, the resonator's wiring at each opamp port, which the opamp benches add     |
| `parasitics-check`     | compares the committed `design/parasitics.toml` with a fresh extraction                              |

`cells`, `rebuilt` and `layout` render the winner's record once
`design/winner.json` exists, and the hand sizing's before. `cells` and
`rebuilt` fail without `design/supply.toml`, since the opamp op benches carry
its ratios.

## 2. Tools

lugsize needs these programs on the machine.

| Tool     | Use                                                                                   |
|----------|---------------------------------------------------------------------------------------|
| signoff  | the project's sign-off: drc, lvs, pex, the specification's rows, rebuilt views, faults |
| ngspice  | every simulation, one thread per run                                                  |
| Magic    | layout from generated Tcl, and the extraction signoff runs                            |
| Netgen   | the LVS match signoff runs                                                            |
| KLayout  | the kit's DRC deck signoff runs; its Python module traces the nets of the own extraction |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, which CI prints.
It is not a sign-off.

## 3. Layout of the repository

The package `lugsize/` is laid out by stage, in the order of the flow. A
module imports only from its own stage and the stages above it in the first
table, and `tests/` holds the tests of each stage in a folder of the same
name.

| Stage                | Contents                                                                                       |
|----------------------|------------------------------------------------------------------------------------------------|
| `lugsize/spec.py`    | the specification from the locked limits and the project's settings from `design/settings.toml` |
| `lugsize/kit/`       | model includes, gm/ID tables, the xhigh_po drift and the Magic generators' drawing rules          |
| `lugsize/netlist/`   | the sizing record, the templates in `cells/`, `benches/` and `parts/`, and their rendering       |
| `lugsize/benches/`   | bench runners: plain decks, operating point, CMFB loop, probes, the optimiser's runner          |
| `lugsize/sizing/`    | hand sizing, area model, worst-corner aggregation, optimiser                                    |
| `lugsize/layout/`    | device rows, capacitor grid, resistor rows, top cell, Magic Tcl, drawn outlines                 |
| `lugsize/checks/`    | `make verify`, own extraction, extraction table, wiring at the opamp ports, mismatch pages, temperature study |
| `lugsize/handover/`  | the datasheet writer                                                                            |

The other folders are listed below.

| Path          | Contents                                                           |
|---------------|--------------------------------------------------------------------|
| `cells/`      | generated schematics of the opamps, the bias cell and the resonator |
| `benches/`    | generated ngspice benches that signoff runs                        |
| `design/`     | `settings.toml`, the project's own settings, `hand.toml`, the hand sizing record, `winner.json`, the optimiser's winner, `supply.toml`, its planned supply ratios, `parasitics.toml`, the resonator's wiring at the opamp ports, and `drawn_area.toml`, the drawn outlines |
| `signoff/`    | `resonator.toml`, the locked `resonator.limits.toml`, `pending`    |
| `tests/`      | pytest tests by stage (`flow/` for the fault patches, the rebuilt views and the stage order), `cases/` (inputs written here), `fixtures/` (files taken from a tool run: signoff sim's values.csv), `faults/` (the fault patches) |
| `doc/`        | datasheets of the opamps and the resonator, the sizing runs, the temperature study, the design review, and in `attempts/` the records of the attempts at rows out of reach |

`signoff/resonator.limits.toml` is an equal copy of the locked specification,
made by `rsync -rl --exclude pending ../shared/lock/ .` and never edited.

## 4. Status

`make size` sized the resonator for least area into `design/winner.json`
(trial 375 of the rerun that holds the rows at -40 and 85 C that are in
reach), and the committed cells are its record. All four cells are drawn and
clean in drc and lvs. signoff simulates every bench on the "rc" extraction,
and for ota1, ota2 and the resonator on the project's own extraction (`make
extracted`): Magic's netlist less the metal 4 over metal 3 that Magic's
sky130 deck counts inside each MIM unit, where the capm plate stands in
silicon. On it every binding row of the resonator and every project row at
the locked corners is met at tt, ss and ff and over 40 mismatch samples,
among them f0 (5.036 MHz at tt) and the supply rows, which judge each
opamp's supply current over the IBIAS it receives against the winner's
planned ratio (`design/supply.toml`). Every fault is caught but
half_miller_capacitor_q, a listed miss. `doc/resonator.md`, `doc/opamp.md`
and `doc/sizing.md` give the figures and the runs that made them. The rows
at -40 and 85 C at every locked corner are built: pm1 and pm2 hold there,
while q, q_ring, ugf1 and ugf2 are out of reach in this topology, with three
attempts each (`doc/sizing.md`, section 12), as are the stretch rows of
opamp gain. The behavioural loop model and the hand-over views are not built
yet. Each open item stands in `signoff/pending` with its reason.

CI was run on a clean clone restricted to two cores (`taskset -c 0,1` with
an empty HOME). The first run's clone lay where no `../shared` is, so its
lock check read not applicable. The second lay beside the project and passed
it. The first run, on commit cc3a73c, passed but took 60 min 17
s, past the hour. The reson_ac sweep was then thinned to 50 points a decade
to find the band and 100 across it (f0 equal within 1 ppm and q within
0.4 % at the seven conditions of `make refresh`), reson_tran's ring-down was
ended with its late window (no figure moves), the short study went from 16
to 8 trials, and the parasitics check reads the extraction that `make` has
just written. The second run, on commit 3aa5472, passed in 48 min 24 s and
left `git status` empty. The times of both runs are given below, taken from
the stage times that `make check` prints and those that signoff reports.

| Stage                                                               | cc3a73c                         | 3aa5472                        |
|---------------------------------------------------------------------|---------------------------------|--------------------------------|
| install (`.ci/run` before `make check`)                             | 1 min 9 s                       | 42 s                           |
| `make`: models, gm/ID, hand sizing, rebuilt, layout, own extraction | 6 min 36 s                      | 5 min 33 s                     |
| `make`: `signoff run` (spec and faults as it reports them)          | 43 min 22 s (1,984 s and 617 s) | 36 min 1 s (1,551 s and 608 s) |
| parasitics check                                                    | 38 s                            | 1 s                            |
| short study                                                         | 6 min 8 s                       | 3 min 53 s                     |
| `make verify`                                                       | 28 s                            | 21 s                           |
| tests and pending list                                              | 1 min 56 s                      | 1 min 53 s                     |
| whole run                                                           | 60 min 17 s                     | 48 min 24 s                    |

With the rows at -40 and 85 C, `bash .ci/run` on a clean clone of commit
c20ad74, restricted to two cores with an empty HOME, passed in 56 min 25 s
and left `git status` empty. `make` took 47 min 0 s, of which signoff's spec
took 1,839 s and its faults 721 s. The six temperature rows add six
ring-downs of reson_tran on the rc extraction, about 330 s of one core each.
The short study took 4 min 58 s, `make verify` 35 s and the tests 3 min 3 s.
The same check with eight cores, on commit 850e907, took 23 min 20 s.
