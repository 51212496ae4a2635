.. =============================================================================
.. doc/design_review.rst
.. The project's review table of the plan's faults
.. =============================================================================

Design review of lugsize
========================

1. Scope
--------

This document follows each finding of the shared design review of the plan
(thirteen findings), each case of the second review of the plan (three
cases), each finding of the first review of the opamp release (five
findings and a fault draw), each finding of the review of the damping
budget and the bias (findings 14 to 20), the sizing release's own faults,
the layout release's findings (21 to 28), the review of the sign-off
route (findings 29 to 32) and the review of the own checks and documents
(findings 33 to 47) and the package's stage layout (section 11) into the
project. A finding is closed only by the test
or run named in its row. A part that is not built yet names its row in
``signoff/pending``.

2. Findings of the design review
--------------------------------

The findings are listed below with the failing case in short, the severity,
the fix or the reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The kit's ``.lib ss`` pairs ss devices with nominal R and C, another
       corner than the one signed off.
     - high
     - ``lugsize/kit/models.py`` writes one include per ``[[corner]]`` entry, with
       the passive corner swapped in; every project simulation uses it.
     - ``tests/kit/test_corner_include.py``: ota1_ac at ss and ff through
       ``signoff sim --schematic`` and through the include, every figure
       within 0.5 %.
   * - 2
     - The opamp bench returned C1, RZ1 and RQ to the driven input or to an
       AC ground, so the measured ugf and PM were wrong.
     - high
     - Every load branch of ``benches/ota1_ac.sp`` and ``ota2_ac.sp`` ends in
       a replica of its real node: return branches in RIN and RFB (RI2 for
       ota2) to VCM plus the input capacitance, RI2 and RFB into AC grounds.
     - ``tests/sizing/test_handsize.py``: a 57 MHz macro opamp reads 57 MHz in the
       ota1 load; ugf against gm1/(2 pi CC) from the operating point; signoff
       fault half_miller_capacitor (spec:pm1).
   * - 3
     - One IBIAS pin feeds both opamps' input diodes in parallel.
     - high
     - The bias cell gives each opamp its own output branch at a mirror
       ratio held in the record.
     - ``tests/benches/test_resonator.py``: each tail current in reson_op against
       its opamp's own bench at tt, ss and ff, within 1 % (0.07 to 0.16 %
       apart in the run that wrote the test).
   * - 4
     - Halving one CC moves PM by little in many designs, while Q falls.
     - medium
     - Fault half_miller_capacitor fails spec:pm1; the second entry
       half_miller_capacitor_q, the same patch, is judged on spec:q, and
       ``handsize.predicted_q`` gives q under CC/2 from the record.
     - signoff fault half_miller_capacitor (pm1 32.6 deg at ff in the
       sign-off run of the sizing release). half_miller_capacitor_q is a
       listed miss: q falls to 25.7 at ss, still above 20
       (``resonator:faults:half_miller_capacitor_q``), as the winner's
       ``predicted_faults`` have it (26.0), and its unit test in
       ``tests/benches/test_resonator.py`` is a listed xfail. On the first winner of
       the sizing release, whose q sat nearer its guard, the same fault read
       18.1 and was caught; the design keeps its margin (section 7).
   * - 5
     - The kit's combined library loads slowly and one evaluation cannot
       meet 3 s.
     - high
     - Per-corner includes load in about 0.3 s; ``lugsize/benches/sim.py`` runs
       each corner's benches in one ngspice process through spicelib, and
       the transient stage only for a candidate that holds every ac
       constraint and is smaller than the best proven one.
     - ``tests/benches/test_sim.py``: the one-process run reads the plain runner's
       figures. Seconds per evaluation are recorded in ``design/winner.json``
       and ``doc/sizing.md``, a benchmark and not a gate.
   * - 6
     - A merged resistor misses the heads that every drawn unit adds.
     - medium
     - Every resistor, in the cells and in the benches' loads, is written
       unit by unit; the f0 units are 2.85 um wide.
     - The resonator's resistors are written unit by unit too
       (``cells/resonator.spice``). Extracted against schematic f0: 0.79 %
       under at tt once the MIM count of finding 21 is left out (section 8).
   * - 7
     - f0 = 1/(2 pi R C) ignores finite fu; the plan's p2 relation put PM
       about 7 deg high.
     - low
     - ``lugsize/sizing/handsize.py`` scales R C by 1/(1 + 1.5 f0/fu) and uses the
       corrected p2, with the load conductance added.
     - ``tests/sizing/test_handsize.py``: hand ugf, p2 and PM of ota1 against its
       schematic at tt. ``tests/benches/test_resonator.py``: f0 from the kit's R and
       C with the correction, and ``handsize.predicted_f0``, against reson_ac
       at tt within 1 %.
   * - 8
     - ngspice drops the xhigh_po body's tc1, so the corners omit R drift.
     - medium
     - ``make study`` (``lugsize/checks/study.py``) scales the xhigh_po sheet by the
       kit's body coefficients at the four conditions; ``doc/temperature_study.md``.
     - ``tests/checks/test_study.py``: one unit at -40, 27 and 85 C through the
       study's model against the kit's coefficients within 5 %.
   * - 9
     - ``trnoise`` cannot be seeded and halves its variance between points.
     - medium
     - A committed edge sequence read only at its points.
     - not built yet: ``loop:jitter``.
   * - 10
     - A gridded jitter model rounds away sub-step edges and is slow.
     - medium
     - Two precomputed transition maps and exact sub-steps.
     - not built yet: ``loop:jitter``.
   * - 11
     - With RFB as parallel units an open unit barely moves f0, and a netlist
       patch leaves the extraction intact.
     - medium
     - RFB in series; the patch edits the layout generator. The winner
       records the predicted f0 with one RFB side open.
     - ``predicted_faults`` of ``design/winner.json``; the fault
       open_feedback_resistor patches the layout generator and reads f0
       2.90 MHz at tt, in pending while spec:f0 is open (section 8, 27).
   * - 12
     - A failed simulation stops the optimiser or teaches it nothing.
     - medium
     - Failed trials complete as infeasible in the optimiser only; the
       project's other readers raise on a missing value (``lugsize/benches/bench.py``
       raises on a failed measure or a missing figure).
     - ``tests/benches/test_bench.py`` for the readers;
       ``tests/sizing/test_optimise.py``: a study whose second trial fails to
       simulate completes all its trials, with that one infeasible and
       counted, and a missing corner value still raises in the aggregator.
   * - 13
     - Noise needs R under about 18.75 kOhm, and the capacitor grid may then
       not fit area_half.
     - low
     - The hand sizing takes R from the noise row at ss with a resistor share
       of the noise power (13.4 kOhm in design/hand.toml against a bound of 18.75 kOhm).
     - ``tests/sizing/test_handsize.py``: the R bound at ss. ``lugsize/sizing/area.py``
       gives the passive floor of both variants and the capacitor grid,
       44 units in a dummy ring at 11,512 um2, inside the finding's range
       (``tests/sizing/test_area.py``).

3. Cases of the second review
-----------------------------

The three cases below came from a second reading of the plan. Each was run
on one block at one corner or more, where a part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - #
     - Case
     - State
     - What was run and what stands
   * - 1
     - The sizing omits the resistors' temperature drift, which can leave a
       resonator that passes q and q_ring oscillating at 85 C.
     - fixed
     - The hand sizing and the optimiser hold q, q_ring, current, ugf and
       pm at the study's four conditions (``doc/sizing.md`` section 3);
       ``make study`` reports them for the committed cells.
   * - 2
     - OUT1 is signed off without the next resonator's RIN, which lowers
       OTA1's gain and so Q in use.
     - fixed
     - ``benches/ota1_ac.sp`` loads each output with the next block's RIN to
       VCM and 50 fF. With the schematic of this release, that load lowers
       ota1's DC gain by 3.1 to 3.3 dB and its ugf by 4 to 5 % at tt, ss
       and ff (one-off runs of ota1_ac with and without the branch);
       ``tests/netlist/test_second_review.py`` keeps the case at tt. Every resonator
       bench loads OUT1 with the next RIN to VCM and 50 fF and OUT2 with
       50 fF (``lugsize/netlist/parts/reson_parts.j2``).
   * - 3
     - PM on the extracted opamps leaves out the resonator's own wiring and
       capacitor-plate capacitance.
     - fixed
     - 50 fF added to each output and each input of the ota1_ac and ota2_ac
       schematics lowered PM by 1.0 to 1.5 deg at tt and ff (one-off runs).
       The opamp benches now add each opamp's output and virtual-ground
       capacitance from the resonator's extraction (``design/parasitics.toml``,
       section 8, finding 24).

4. Review of the opamp release
------------------------------

The first review of the landed opamp release tried the README's commands on
a fresh clone, drew twelve sizing and wiring faults, and fed bad inputs to
the modules. Its findings are listed below with their fixes and tests.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - Finding
     - Fix
     - Test or run
   * - 1
     - ``make`` on a fresh clone ended SIGNOFF FAIL, because the default
       target did not build ``build/rebuilt/``; CI never ran ``make``.
     - The default target builds every view that ``signoff run`` reads,
       rebuilt views included; ``make check`` runs ``make`` first, then the
       tests and the pending list, so CI runs the README's main command and
       ``signoff run`` once.
     - ``bash .ci/run`` on a clean clone with an empty HOME; ``make`` in a
       fresh clone ends SIGNOFF OPEN.
   * - 2
     - No bench held an opamp's operating point, so two harmful faults of the
       draw passed every row (section 5).
     - Benches ``ota1_op`` and ``ota2_op`` (``lugsize/benches/oppoint.py``) print
       the supply current against the sizing record's plan and the least
       vds - vdsat over the transistors; project rows supply1, supply2
       (within 15 %) and saturation1, saturation2 (at least 50 mV).
     - signoff faults half_stage1_load and half_bias_diode, caught by
       spec:supply1 at tt, ss and ff; ``tests/benches/test_oppoint.py``: supply
       current against IBIAS plus the PMOS drain currents at VDD within 1 %,
       and the tail's margin against ngspice's show.
   * - 3
     - With PDK_ROOT unset, ``python -m lugsize.kit.models`` ended in a
       traceback; a sizing record with a line deleted from a table that does
       not feed the netlist was accepted.
     - ``lugsize.kit.models`` prints one line and exits 1; ``lugsize/netlist/record.py``
       reads every table whole against a schema and names the table as the
       file writes it.
     - ``tests/kit/test_models.py``; ``tests/netlist/test_record.py``: the first key of
       every table deleted in turn, deleted tables and headers, unknown keys
       and tables, a garbled prediction, an inverted VCM window.
   * - 4
     - ``pip install -e .`` printed about 45 lines of setuptools warnings
       about ``lugsize.templates``.
     - ``pyproject.toml`` declares ``lugsize.templates`` as a data package
       and the package root, so the editable install is quiet.
     - One-off install into a new venv: no output under ``--quiet``, no
       warning without it; a wheel holds the five templates.
   * - 5
     - ``doc/opamp.md`` gave a 5 % layout bandwidth margin where the code
       holds 10 %; its results table was typed by hand; comments of
       ``lugsize/sizing/handsize.py`` sent the reader to the plan.
     - Text corrected; ``make datasheet`` (``lugsize/handover/datasheet.py``) writes
       the results table from the signoff run's values and names the run;
       the comments say what the code does and why.
     - ``tests/handover/test_datasheet.py``.

5. Fault draw
-------------

The review drew twelve faults with seed 20261219, over the device sizes of
``design/hand.toml`` and the terminals, resistors and capacitors of the
opamp template, and ran each through ``signoff run --only drc,lvs,pex,spec``.
Seven were caught; the review names only the five survivors, which are
listed below. The state comes from one-off runs of ``ota*_ac``, ``ota*_cm``
and ``ota*_op`` on the patched schematic at tt, ss and ff, and for the two
entries from the faults check of ``signoff run``, all on the opamps of the
opamp release; the resonator release resized them, and only the two named
entries were run again (section 6).

A second draw of twelve faults with seed 20261220, over the winner record
(trial 389) and the cell templates, was judged on the schematic at tt, ss
and ff and caught eleven. Its one survivor doubles ``ota2.cmfb_load.m``, the
fault of the first draw's last row, and stands in the table's last row with
its figures before and after the fault.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Fault
     - State
     - Row and figures
   * - m of ota1's stage-1 loads XM3, XM4 halved (half_stage1_load)
     - caught
     - spec:supply1 at tt, ss and ff: +62, +64 and +55 % against the plan
       (0.37 to 0.65 mA at tt). Saturation stays at 82 mV or more.
   * - m of ota1's bias diode XMB1 halved (half_bias_diode)
     - caught
     - spec:supply1 at tt, ss and ff: +69, +71 and +62 %. Saturation falls
       to 53 to 60 mV, still above 50 mV, so saturation1 does not catch it.
   * - RC of ota1 doubled
     - survived
     - Only moves margins, upwards: pm1 69.6 to 80.2 deg at tt and 68.0 to
       77.8 deg at ff, ugf1 up 4 to 5 %, cmfb_pm1 up 3 to 4 deg; supply and
       saturation unchanged.
   * - RS of ota1 halved
     - survived
     - Only moves margins: gain1 down 0.2 to 0.3 dB, cmfb_pm1 up 0.4 to
       0.5 deg, ugf1 and pm1 move by under 0.5 %; supply and saturation
       unchanged. The sense resistors fall from about 130 to 65 kOhm per
       side, beside the resonator's own load of about 5 kOhm per side.
   * - m of ota2's CMFB NMOS load doubled
     - survived
     - Only moves margins: cmfb_pm2 down 0.5 to 1.1 deg (58.6 deg at ff on
       the schematic), saturation2 moves by 4 mV or less; supply unchanged.
   * - m of ota2's CMFB NMOS loads XME3, XME4 doubled, second draw
       (``ota2.cmfb_load.m`` 1 to 2 on trial 389)
     - survived
     - Only moves margins. cmfb_pm2 goes from 62.1 to 61.4 deg at tt, 65.9
       to 65.1 deg at ss and 58.9 to 58.4 deg at ff. The output common mode
       of ota2 goes from 439.9 to 444.1 mV at tt, 440.5 to 445.3 mV at ss
       and 439.0 to 442.1 mV at ff, with VCM at 440 mV. saturation2 falls by
       2.9 to 4.3 mV, to 91.5 mV at ff on the tail XM5. supply2 moves by
       under 0.1 percentage point, pm2 by under 0.1 deg and ugf2 by under
       0.5 %.

The second draw's row comes from one run on commit e8a38f1, which is
53b7e30 with the whitespace change of the generated cells and benches, on
2026-12-20. ``python -m lugsize.netlist --record`` rendered the winner and a
copy of it with ``ota2.cmfb_load.m`` doubled into two folders under
``build/``. On each, ota2_ac through ``lugsize.benches.bench``, ota2_cm through
``lugsize.benches.cmloop`` and ota2_op through ``lugsize.benches.oppoint`` ran at tt, ss and
ff as ``make verify`` runs them, three ngspice runs at a time; the op deck
was a copy that also prints the mean of OUTP and OUTN. The committed side
reads the winner record's figures at every corner. Both loads double, so the
CMFB amplifier's mirror ratio stays at one, but the diode voltage of XME3
falls from 626 to 575 mV at tt while the CMFB node stays at 625 mV. The two
loads then run at unequal vds, and the common-mode loop settles about 4 mV
above VCM.

No row of the specification or of the project should catch this fault, and
none does. At its worst corner, ff, cmfb_pm2 stays 13.4 deg above its limit
of 45 deg and saturation2 41.5 mV above its limit of 50 mV. Neither the
specification nor the project has a row on the output common mode. The
nearest bound is the VCM window of the record, which keeps the input pair,
the tails and the output devices in saturation: 329 to 512 mV over the three
corners, with the fault's 442 to 445 mV well inside it. A row that caught the
fault, such as cmfb_pm2 above 58.6 deg or the output common mode within 2 mV
of VCM, would take its limit from the fault and not from what the resonator
needs. The layout was not drawn for the fault, so the area row was not run
on it; the fault adds two fingers of 1.77 by 1.0 um.

6. Review of the damping budget and the bias
--------------------------------------------

Findings 14 to 20 came from the review of the plan's damping budget and its
bias. Each is listed below with its fix and what covers it. Figures name the
resonator release's sign-off run (``signoff run`` on the hand sizing, the
resonator on the schematic) or ``make hand``, whose damping tables in
``design/hand.toml`` hold the simulated figures at tt, ss, ff and the study's
four conditions.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 30 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - RZ = 1.5 R f0/fu overcompensates the excess phase; q was 15.4, 13.3
       and 18.1.
     - high
     - ``handsize.damping_budget`` evaluates the first-order budget at every
       condition, and ``centre_zero`` sets RZ to centre 1/Q between a floor
       of 0.004 and 0.045 (0.05 less a guard of 0.005); the simulated 1/Q
       then trims RZ, at most three times.
     - The record prints the budget's q beside the simulated q (tt 28.0
       against 40.8, ss 23.9 against 34.7, ff 38.2 against 57.8 in
       ``make hand``: the budget puts 0.009 to 0.013 more damping than the
       resonator has, which the trim takes out). Rows q and q_ring in the
       resonator release's sign-off run: 34.7 and 34.9 at ss.
   * - 15
     - Raising A0 and omitting RQ oscillates at ff.
     - high
     - The window has a positive floor at the best condition; RQ stays at
       30 R; reson_ac signs q by the phase's slope across the band, so a
       resonator that would ring up reads a negative q.
     - q_ring at tt, ss and ff in the resonator release's sign-off run; q and q_ring at the study's
       conditions in ``make study`` on the hand sizing's cells (least 24.9
       and 25.2 at high_hot);
       ``tests/benches/test_resonator.py`` reads -30 on a tank with negative R.
   * - 16
     - With a fixed bias no RQ and RZ hold Q at ss and at 85 C with low R
       and C.
     - high
     - The bias cell ``bias`` is a beta multiplier with RB of two 2p85
       units, so fu follows 1/(RB CC) as f0 follows 1/(R C).
     - ``make study`` on the hand sizing's cells: with the bias fixed at its
       tt currents, q at low_hot rises to 1110 (1/Q under 0.001) against
       26.4 with the constant-gm cell; on the winner's cells it turns
       negative (-900) against 29.1 (``doc/temperature_study.md`` section 4).
   * - 17
     - q_ring was held at tt, ss and ff only in parts of the plan.
     - medium
     - The hand sizing holds q, ugf and current at the study's four
       conditions; the signed-off rows stay at tt, ss and ff.
     - ``[resonator.damping]`` of the record; the optimiser's constraints
       are pending (``study:temperature_constraints``).
   * - 18
     - With the constant-gm bias the currents follow 1/RB, and fu at -40 C
       with high R and C fell to 0.64 of tt.
     - high
     - ugf and current join the study; the hand sizing raises its
       unity-gain target until ugf at the study's conditions holds 88 MHz
       (1.33 times the corners' own target in ``make hand``), and the
       current there stays under the row.
     - ``make study`` on the hand sizing's cells: ugf1 91.8 MHz at
       high_cold, current 1.147 mA at low_hot; on the winner's cells, which
       the optimiser holds the same way: ugf2 92.6 MHz and 1.485 mA. The
       study runs on the schematic only (``study:extracted``).
   * - 19
     - A start judged after a 1 us ramp passes with a broken start-up
       branch.
     - high
     - reson_op starts the resonator from the bias's forced zero state at
       full VDD (.ic on its gate lines), and reson_tran after a 1 ms ramp;
       rows bias_start, bias_start_ramp and bias_start_branch. No line of
       reson_op names a start-up device, so the case runs without them.
     - Fault no_startup (the branch removed from the template): bias_start
       reads -100 % at tt and ff in the resonator release's sign-off run (at
       ss, 85 C, leakage starts the reference without it), while the ramp
       case still starts, as the finding says. ``tests/benches/test_resonator.py`` runs the
       patched cell at tt.
   * - 20
     - Free pair widths break the current density rule, and an NMOS
       reference misses the PMOS pair's inversion level.
     - medium
     - The reference MR1 is a PMOS of the pair's length at the pair's
       density, and the wide MR2 sits in its own n-well on its source, so
       the tables' beta-multiplier equation gives RB within 1 % of the
       simulated current; the output ratios are in the record.
     - ``tests/benches/test_bias.py``: the hand model's reference current and gm
       against the operating point at tt, ss and ff within 5 % (0.5 to
       2.9 % in the run that wrote the test).

The review's rerun of findings 14 and 16 is reproduced by the hand sizing's
own runs. Two more faults came with this work. The kit's mismatch divides by
the square root of w l mult, and an instance with m fingers but no mult
drew the spread of one finger: the first 40-sample run gave f0 from 4.78 to
5.07 MHz and q down to -125. Every transistor now carries mult equal to m,
which LVS drops, and q_mc holds at 30.4 or more in the resonator release's sign-off run. The opamp
benches, fed from the bias cell, are judged on the extracted bias cell since
the layout release drew it.

7. Sizing release
-----------------

The optimiser release built the worst-corner aggregator, the one-process
runner, the area model, the TPE study and the separate verification script.
Three faults of its own were found while it was built, and are listed below
with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Fix
     - Test or run
   * - The CMFB and op benches of a candidate read the bias cell from
       ``cells/``, the committed one, so the first full study judged every
       candidate's supply and CMFB rows with the hand sizing's bias; its
       winner's figures then disagreed with ``make verify`` by up to 15 %.
     - ``lugsize/benches/sim.py`` passes the candidate's own cell folder to
       ``cmloop.compose`` and ``oppoint.compose``; the study was run again.
     - ``tests/benches/test_sim.py``: a marked bias cell in the candidate's folder
       reaches both decks. ``make verify`` on the second winner: all 153
       figures of 30 runs agree.
   * - The plan's currents of a candidate did not follow RB, so the supply
       rows compared the simulated current with a plan at 10 uA.
     - The candidate's reference current comes from the bias cell's hand
       model at its RB, and IBIAS and every planned current follow it and
       the output ratio.
     - supply1 and supply2 of the second winner: -12.6 to +7.4 % in the
       sign-off run of the sizing release.
   * - optuna 5 deprecates ``constraints_func``, which the plan names.
     - Each trial's violations go to ``Trial.set_constraint`` in a fixed
       order, which TPE reads the same way.
     - ``tests/sizing/test_optimise.py``: a failed trial's constraints are all
       1,000.

The half-CC fault shows what a least-area winner costs in catchable faults.
The first winner kept q 0.09 above its guard of 22.2 at its worst corner and
the fault was caught there; the second keeps 7.2 and it is not. Neither
guard band nor constraint is changed to catch it, and the miss stays listed.

8. Layout release
-----------------

The layout release drew the resonator whole: its resistor rows and its
common-centroid MIM grid in a ring of dummy units, with ota1, ota2 and the
bias cell placed as subcells and joined in one routing channel. The
findings below came from its sign-off runs (``signoff run
signoff/resonator.toml``, signoff 1.6c, 2026-12-20: first on the sizing
release's winner, trial 144, kept as ``design/layout_release.json``, then on
the rerun's winner, trial 389, every cell extracted "rc") and from the
project's own checks. Figures name the trial they were read on.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - #
     - Finding
     - Fix or state
     - Test or run
   * - 21
     - Magic's sky130 deck counts the metal 4 over metal 3 inside each MIM
       unit's footprint as capacitance between the capacitor's plates, about
       10 fF a 10 x 10 um unit (99 fF, 4.8 %, across each 2.06 pF capacitor).
       In silicon the capm plate stands between the two metals and is tied to
       metal 4, and the kit's model holds the plates with their perimeter.
       The extracted f0 reads 4.774 MHz at tt against 5.045 MHz on the
       schematic (trial 389), below the f0 row.
     - Closed by the own extraction of section 9, which signoff now
       simulates. Until then spec:f0, spec:f0_mc and the two f0 faults
       stood in pending as 'tool:' rows with a former own check in their
       place. ``lugsize.checks.parasitics`` leaves the same capacitance out of the
       opamp ports' figures.
     - The former check on trial 389 removed about 99 fF from each plate
       pair, against 10.47 fF a unit by hand from the deck's coefficients.
       Without the count f0 read 5.005 MHz at tt, 3.838 at ss and 6.724 at
       ff.
   * - 22
     - Wire resistance moves q: trial 144's resonator extracted "c" gave q
       79.7 and q_ring 80.6 at tt, "rc" 40.8 and 40.5, the schematic 44.6
       and 44.9.
       The resistance in series with C1, C2 and RZ (straps, tracks, vias and
       plates) adds to each integrator's damping.
     - Every cell is extracted "rc". The CMFB loop bench breaks the gates
       on every piece of net cmfb, and the operating-point bench knows a
       dummy whose drain and source are two pieces of one net.
     - ``signoff sim`` ran reson_ac and reson_tran at tt on both
       extractions. ``tests/benches/test_cmloop.py`` and ``tests/benches/test_oppoint.py``
       hold the split nets.
   * - 23
     - The opamps' four-side ring ties and equal-length pair straps (the
       first fix of the weaknesses of finding 28) gave an rc extraction of
       31,102 resistors on which ngspice ran 2 us of reson_op's transient in
       3 min 22 s, against 15 s without them; reson_op and reson_tran then
       ran past signoff's 30 minutes. ngspice's KLU solver ran reson_op
       five times faster, but printed a range error in 5 of the 40
       mismatch samples of reson_ac, which voids those runs.
     - The opamp rings are tied on one side again and the pair straps are
       the earlier ones, and both stand in pending. The default solver
       stays. The AC bench sweeps 100 points a decade to find the band and
       250 across it, in place of 2000 a decade.
     - The transient ran once at tt on each of the three extractions. The
       new sweep ran on the schematic at tt, ss and ff, and its f0 and q
       equal the old sweep's within 0.01 %.
   * - 24
     - The resonator's wiring at the opamp ports (second review, case 3):
       42 to 50 fF at the outputs and 41 to 90 fF at the virtual grounds of
       trial 389, once the MIM count of finding 21 is left out. On trial 144
       it took pm1 from 59.0 to 57.0 deg and pm2 from 64.1 to 61.8 deg at
       ff.
     - Fixed. ``make parasitics`` writes ``design/parasitics.toml``, and
       the opamp benches add it at the outputs and at the input replicas.
       In CI ``make check`` compares it with a fresh extraction.
     - ``tests/checks/test_parasitics.py`` holds the reader, and the sign-off run
       judges pm1 and pm2 with it.
   * - 25
     - Extraction moved pm, ugf and q past the guard bands the sizing
       release took from the opamps alone: pm1 -9.8 deg and pm2 -11.9 deg
       against 4.9 and 9.8, q's 1/q by up to 0.0028.
     - The guard bands were recalibrated and the optimiser rerun
       (``doc/sizing.md`` section 9).
     - ``tests/sizing/test_optimise.py`` holds candidates just inside and just
       outside each new bound. The rerun's guards took their moves from a
       run with the opamps extracted "c". With "rc", supply1 of trial 389
       read -15.09 % at ss, 0.09 % past its row, and a third attempt that
       held that move was stopped after 194 of 400 trials (``doc/sizing.md``
       section 9.5). The supply rows of section 9 now judge the current
       over the IBIAS each opamp receives, and both are met.
   * - 26
     - reson_op and reson_tran read currents as device vectors, which the
       extraction renames.
     - Fixed. ``lugsize.benches.probe`` finds the transistors by their nets in
       either netlist and writes the sums.
     - ``tests/benches/test_probe.py`` holds the search. On the schematic the probed
       figures equal the deck benches' at tt, ss and ff.
   * - 27
     - Finding 11 asks for an open RFB unit planted in the layout generator.
     - The fault open_feedback_resistor leaves the inner end of XRFBP_1
       joined to nothing. In the layout release f0 read 2.90 MHz at tt in
       its fault run, but spec:f0 failed without it (finding 21), so signoff
       could not count it caught. Since section 9 it patches the resonator
       template and is caught at 3.05 MHz.
     - The fault runs of the sign-off runs of the layout release and of
       section 9.
   * - 28
     - The opamp layout weaknesses named when the opamps landed.
     - listed in pending: rings tied on one side, pair wiring of unequal
       length, gate contacts on one end, lone dummies, the bias reference's
       centroid (finding 23 gives why the first fix was taken back). The
       bias cell's plan draws the whole start-up branch or refuses, and the
       fault no_startup carries its floorplan edit in its patch.
     - ``tests/layout/test_layout.py``; drc and lvs of ota1, ota2 and bias.

Extracted against schematic f0 (finding 6): the schematic lists every
resistor unit as drawn, so the heads are in both netlists, and with the MIM
count of finding 21 left out the extracted f0 of trial 389 sits 0.79 % under
the schematic's at tt (5.005 against 5.045 MHz), the wiring's share. The
area model's packing factors were fitted to the drawn cells of trial 144:
2.536 for the opamps and 2.214 for the resonator, whose layout measured
38,483 um2 against the model's earlier 42,008 um2 at the opamps' factor; the
drawn trial-389 resonator measures 38,521 um2 against the refitted model's
38,489 um2.

9. Sign-off on the own extraction
---------------------------------

After the layout release the plan was changed in five places, and one
reviewer worked cases against the change (findings 29 to 32 of the shared
review's fourth section). They are followed below with the fix and the test
or run that covers each. Figures come from the sign-off run inside the
two-core CI run on commit 3aa5472 (``signoff run signoff/resonator.toml``,
signoff 1.6c, 2026-12-20) on trial 389, every cell extracted "rc"; an
earlier run on commit 28bbd59, before the AC sweep was thinned, gave the same
figures to the digits below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - #
     - Finding
     - Fix or state
     - Test or run
   * - 29
     - The fault open_feedback_resistor opened one RFB unit in the layout
       generator alone. The own extraction must match the schematic, so
       that fault could never be judged by spec:f0.
     - fixed: the patch edits the resonator template, which the netlister
       and the layout generator both render, so that XRFBP_1 takes its outer
       end from a net of its own; schematic and layout agree and LVS
       matches. Every fault's build ends with ``make extracted``.
     - the fault run: spec:f0 reads 3.05 MHz at tt, caught;
       ``tests/flow/test_faults.py`` renders the patched template and finds the
       one open unit.
   * - 30
     - A planned current from the hand model carries the model's own error
       (-9 % for ota1 at tt on the schematic) and the extraction's move, and
       a beta multiplier's current moves with RB at each corner, so supply1
       sat at -15.09 % at ss with no fault.
     - fixed: ota1_op and ota2_op print the supply current over the IBIAS
       that VIB reads in the same operating point, and supply1 and supply2
       judge that ratio against ``design/supply.toml``, written once from
       the winner's own schematic runs at tt (30.51 and 30.86) and never
       recomputed from the patched record.
     - the sign-off run: supply1 -6.96 to +0.19 % and supply2 -6.81 to
       +0.68 % at tt, ss and ff; half_stage1_load (+55.2 to +67.4 %) and
       half_bias_diode (+65.1 to +78.4 %) caught by spec:supply1 at all
       three corners; ``tests/netlist/test_supply.py``.
   * - 31
     - Rows at -40 and 85 C would repeat reson_tran's 1 ms start-up ramp at
       two more temperatures per corner, past the sign-off budget.
     - built with the temperature rows (section 13): the start-up cases
       run in reson_start at the locked corners only.
     - the two-core CI runs in the README's status: the sign-off run took
       43 min 22 s of 60 min 17 s on commit cc3a73c, and 36 min 1 s of
       48 min 24 s once the AC sweep was thinned (commit 3aa5472).
   * - 32
     - The stage layout of the package must keep the separate verify
       script separate and give the corners to the kit from its callers.
     - Built (section 11). ``lugsize.checks.verify`` imports only
       ``lugsize.spec`` and the kit and keeps its own runner and parser, and
       ``lugsize.spec`` hands the corners to the kit through its callers.
     - ``tests/flow/test_stages.py`` holds the stage order,
       ``tests/checks/test_verify.py`` the imports of verify.

Finding 21 is closed by the own extraction. ``lugsize.checks.extraction`` traces
the nets of each drawn cell with KLayout and measures, inside every capm
rectangle, the top plate's metal 4 over the bottom plate's metal 3 and the
edges of either there; the tech file's coefficients give 10.47 fF for each
10 um x 10 um unit of the grid, as the hand calculation of the generator's
plate does (``tests/checks/test_extraction.py`` holds one drawn unit against it
within 5 %). Each plate pair's capacitor lines are scaled down by that
amount, never by more than Magic put between the two nets: the grid's four
pairs lose all of Magic's 98.9 to 101.2 fF, and the opamps' single units
keep 0.6 to 2.3 fF of coupling that lies outside their footprint. signoff
simulates that netlist through ``extracted``: its pex holds 2,366 fF of
wiring against Magic's 2,895 fF, f0 reads 5.005 MHz at tt and 4.958 to
5.049 MHz over the 40 mismatch samples, and f0_sigma 0.0046. The fault
half_integrating_resistor reads 5.89 MHz and is caught.

Two runs of the flow were compared for repeatability. The layout generator
wrote equal geometry but stamped each .mag and .gds with the clock; it now
sets a fixed stamp, and two runs of ``make layout`` write byte-equal files
(``tests/layout/test_layout.py``). ``signoff extract`` of that layout, run twice,
gave byte-equal netlists of ota1, ota2 and bias. The resonator's differed:
2,421 against 2,400 capacitor lines and 313 device lines with other piece
names, with the same resistor network, every net's capacitance within
4e-5 fF and 2,895.4 fF in all. Magic's extresist orders coupling lines and
numbers the pieces of a net (``NET__...tN``) by memory address: four runs of
signoff's own extraction script on one layout differed the same way, and
four under ``setarch -R`` were byte-equal. signoff spreads each net's
capacitance over its pieces by their names, so a renumbering moves
capacitance between pieces of one net and never changes a net's total. The
generator has no part in it and signoff is not the project's to change; the
project's readers of extracted netlists (``lugsize.checks.extraction``,
``lugsize.checks.parasitics``, ``lugsize.benches.probe``) work on base net names. On the
two netlists ``make mimcheck`` of the former release moved f0 by 2.6 ppm and
q by 0.017 % at tt.

``make`` no longer rewrites a committed file: the hand sizing record, the
cells and the benches are rendered into ``build/rebuilt/``, and signoff's
rebuilt check compares each with its committed copy (``design/hand.toml``
now included). ``tests/flow/test_rebuilt.py`` reads the Makefile through
``make -n`` and holds that ``make all`` renders those three kinds of file
into ``build/rebuilt/`` only.

10. Review of the own checks and documents
-------------------------------------------

A read of main at b470643 against the rules for the project's own checks
and documents found the defects below. Each was repaired with the test or
run its row names. The whole suite ran in ``make check`` on commit 67ba425
(2026-12-20): 915 tests passed and 6 listed misses failed as listed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - Fix and test
   * - 33
     - ``oppoint.transistors`` skipped a device line it could not read, so
       a tail cut to ``XM5 tail pbias VDD`` left saturation1 unjudged.
     - Every X and M line is read by one rule, and a line that is neither
       a readable transistor nor a kit passive or project cell raises.
       ``tests/benches/test_oppoint.py`` holds the cut tail and nine other forms.
   * - 34
     - The worst-of-two-tails picks of start_error_pct and ramp_error_pct
       had no case with unequal tails.
     - ``tests/benches/test_resonator.py`` runs the committed pick lines in ngspice
       with planted tails, unequal in both orders and of opposite signs,
       and ramp_error_pct against a hand value of 4.0 %.
   * - 35
     - ``optimise.constraints`` had edge cases for five rows only, and a
       constraint never computed read as met.
     - Each edge has a pair just inside and just past it, final_check and
       the nearest-trial pick see unequal candidates in both orders, and a
       missing constraint raises (``tests/sizing/test_optimise.py``). An unproven
       trial's bias_start alone stands in as held, since the forced start
       runs in the transient stage and only a proven trial can win.
   * - 36
     - The area test compared the packing factor with the outline it was
       fitted to, and the drawn areas were typed.
     - ``make drawn-area`` writes ``design/drawn_area.toml`` from the
       layout plans, and signoff's rebuilt check compares it. The factors
       fitted to trial 144 predict trial 389's cells within 1.5 %. The
       opamps' factor misses the bias cell by -11.0 % and the resonator by
       +12.5 %, two listed misses (``size:area_model``).
   * - 37
     - A missing ``design/parasitics.toml`` or section left the resonator's
       wiring out of the opamp benches without a word.
     - The netlister refuses a missing file, section, port or value before
       it writes anything (``tests/checks/test_parasitics.py``).
   * - 38
     - The former own check of the MIM count printed PASS with q missed.
     - It is gone (section 9). ``make extraction-table`` judges no row and
       fails on a failed run, measure or figure.
   * - 39
     - ``make mc`` re-judged signoff's mismatch rows and cross-checked its
       logs.
     - It reads signoff sim's values.csv and draws the tables and
       histograms only (``tests/checks/test_mc.py``, with its values.csv under
       ``tests/fixtures/``).
   * - 40
     - The bias cell's plan allowed a missing start-up device, a switch in
       the product for the fault no_startup.
     - The plan draws the whole branch or refuses, and the fault's patch
       carries its floorplan edit (``tests/layout/test_layout.py``).
   * - 41
     - A lone-resistor test could not fail once the line before it passed,
       and the mismatch model was held against another design's samples
       within a factor of 2.
     - ``tests/benches/test_bench.py`` reads a 10 and a 20 um unit, so that body and
       heads each meet the hand model. ``tests/sizing/test_optimise.py`` holds the
       winner's calibrated model against its own 40 samples within a factor
       of the square root of 2 (0.89 in the run above).
   * - 42
     - The opamp datasheet's sizing described trial 144.
     - ``make datasheet`` writes the sizing tables of the opamp and
       resonator datasheets from the record (``tests/handover/test_datasheet.py``).
   * - 43
     - The temperature study ran on trial 144's cells.
     - ``make study`` reran it on trial 389, and the document names the
       record by its git object hash.
   * - 44
     - README and the sizing document stated what the last run no longer
       gave.
     - Corrected from the run, and ``tests/fixtures/`` now exists.
   * - 45
     - ``size:all_rows`` said no candidate holds every row.
     - The all-rows noise bound carries the own extraction's noise move
       (1.78 uV at ss), and ``python -m lugsize.optimise --margins --variant
       all-rows`` finds that trial 389 misses no all-rows constraint. The row
       now says that no all-rows winner has been written.
   * - 46
     - Module docstrings opened with usage, the Makefile repeated the
       README, explanations were fragments joined by semicolons, and the
       generated cells and benches were unaligned or held double blank
       lines.
     - Rewritten. ``make rebuilt`` gives the committed cells and benches,
       which differ from the former ones in white space only.
   * - 47
     - The second fault draw's survivor, ``ota2.cmfb_load.m`` 1 to 2.
     - Section 5 gives its figures. No row catches it, and none should.


11. Package by stage
--------------------

The package ``lugsize/`` is laid out by stage, as the README's layout table
gives it: ``spec.py``, then ``kit/``, ``netlist/``, ``benches/``,
``sizing/``, ``layout/``, ``checks/`` and ``handover/``. The moves that the
stage order needed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Where it went and why
   * - Specification
     - ``lugsize/spec.py`` reads the locked limits, the project rows and
       ``design/settings.toml``, the one file of the project's own settings
       (guard bands, extraction moves with their runs, study conditions,
       bench windows, the noise band's width). f0 is the centre of the f0
       row's window and the typical corner the one the f0 row binds at.
   * - Corners to the kit
     - ``lugsize/kit/`` imports nothing of the project. ``make models`` and
       ``make gmid`` run ``lugsize.benches.prepare``, which hands the kit
       the corners from spec.
   * - Temperature scaling
     - The xhigh_po unit model, body drift and string resistance at a
       passive corner moved to ``lugsize/kit/passives.py``, which the hand
       sizing, the optimiser and the temperature study share (finding 32).
   * - Wiring reader
     - The reader of ``design/parasitics.toml`` moved to
       ``lugsize/netlist/wiring.py``, so the netlister imports nothing of the
       checks stage. ``lugsize.checks.parasitics`` still writes and checks
       the file.
   * - Drawn outlines
     - Their writer moved to ``lugsize/layout/outlines.py``, so the area
       model imports nothing of the layout stage.
   * - bench and probe
     - They no longer import each other: the deck composer takes the
       writer of probe lines as an argument.
   * - verify
     - It imports only ``lugsize.spec`` and the kit. It composes and runs
       deck benches with its own ngspice runner and parser, and runs each
       command bench as the command of signoff's configuration.
   * - Templates
     - Cells, benches and parts sit in ``lugsize/netlist/cells``,
       ``benches`` and ``parts``. Every passive line comes from one macro
       file, ``parts/passives.j2``. The lines a runner looks for (the
       transistor list of the op benches and the ring-down mark) are
       rendered from constants of ``lugsize/netlist/markers.py`` that the
       runners import.

``tests/flow/test_stages.py`` fails on an import from a later stage, on two
modules that import each other and on a kit module that imports the project.
``tests/spec/test_f0_flow.py`` searches ``lugsize/`` for the
specification's numbers typed outside ``spec.py`` (5 MHz in any spelling,
the f0 window's and noise band's edges, and the moved limits with their
units). It finds none, against 44 hits on 35 lines before the move. With a
copy of the limits whose f0 rows sit at 9.7 to 10.3 MHz, the hand
estimate's uncorrected R C halves (0.49996 of the committed one). The
corrected R C, 1/(2 pi f0 (1 + 1.5 f0/fu)) at the committed fu of
162.12 MHz, is 0.479 of it, as the hand calculation
0.5 x 1.0463 / 1.0925 gives. That case stays a listed miss, since the
finite-fu term grows with f0.

``make check`` on the package by stage (2026-12-20) gave the same result as
that of the own-checks release. The signoff run ended SIGNOFF OPEN with spec
21 of 21 and faults 6 of 7. ``make verify`` agreed on all 171 figures of
30 runs. Against the CI run of the own-checks release, every opamp figure
was equal. The resonator's figures moved by at most 4.7 ppm in f0 and
noise and 0.04 % in q, which is the spread of Magic's rc extraction of
the resonator from run to run (section 9). ``make cells``, ``make rebuilt``
and ``make hand`` wrote files equal to the committed ones. The move itself
changed only the header lines that name a generator or a template path.

12. A recovered singular matrix
-------------------------------

The CI run of the package by stage failed in the fault run of
``no_startup``. At ff, the forced start of reson_op on that run's own
extraction printed one line ``Warning: singular matrix: check node
xrnxp_1.x0.t2``, inside the kit model of a next-stage load resistor, and
no other error line, and the bench runner refused the whole run for that
warning. The item went to error instead of from pass to fail, so the fault
counted as not caught. The same fault passed in every run on this machine,
each on its own rc extraction, whose run-to-run spread section 9 records.

ngspice prints that warning when one Newton iteration meets a singular
matrix, and answers it by cutting the time step or by stepping gmin; an
analysis that still fails then prints an error, a failed solution or an
abort. The runners of ``lugsize.benches.bench`` and ``lugsize.checks.verify``
now read the warning alone as no failure and refuse ``solution failed`` as
well as the lines they refused before. ``tests/benches/test_bench.py`` runs a
capacitor-only node, which ngspice solves after the warning, and two
sources on one node, which fail in op and in the transient.

13. Rows at -40 and 85 C and the opamp gain
-------------------------------------------

The locked corners pair ss devices with 85 C and ff devices with -40 C. The
project rows q_temp, q_ring_temp, ugf1_temp, ugf2_temp, pm1_temp and
pm2_temp hold the locked limits at both temperatures at every locked corner
with signoff's ``at = {temp = [-40, 85]}``. Their first run, on trial 389's
own extraction in ``make all`` on commit 0a7d606 (2026-12-20), is tabled in
the resonator datasheet, section 5.2. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 44 52

   * - #
     - Finding
     - Fix and test
   * - 48
     - At ss and -40 C the input pair's source-gate drop leaves the tail
       PMOS 77 mV of drain-source voltage at VCM 0.44 V; the tails fall to
       31 and 24 uA, ugf to 72 and 71 MHz, and q to -53 (poles in the right
       half-plane). At ff and 85 C the constant-gm reference raises the
       current to 1.42 mA, the gain falls to 25 to 35 dB, and q to 14.
     - q, q_ring, ugf1 and ugf2 at both temperatures are marked out of
       reach with their attempts (Least-area sizing of the resonator,
       section 12.3) and listed in ``signoff/pending``; pm1 and pm2 at both
       temperatures are met and held by the optimiser.
   * - 49
     - The opamps' gain is 41 to 48 dB at the locked corners against the
       60 dB stretch row; stage 1 gives about 26 dB and stage 2 17 to 21 dB.
     - The hand sizing writes the gain budget per stage. Raising RL, or the
       input pair's length to 1.2 or 2 um, gained at most 4 dB before the
       phase margin was lost; the row is out of reach in this topology and
       stays listed (section 12.2 and 12.3 of the sizing document).
   * - 50
     - The start-up cases made every temperature row repeat a 1 ms ramp.
     - reson_start holds the ramp and the forced zero state and runs at the
       locked corners only; reson_tran is the ring-down alone and a plain
       deck bench. The forced start sets the held gate line by a parameter
       that ``alterparam`` and ``reset`` raise, and the probe writer saves
       the device currents again after the reset
       (``tests/benches/test_probe.py``, ``tests/benches/test_sim.py``).
   * - 51
     - A row that analysis shows out of reach would leave the optimiser
       with no feasible candidate.
     - The least-area variant holds the rows in reach; the temperature-rows
       variant holds all six and records the attempts
       (``tests/sizing/test_optimise.py``).
   * - 52
     - A ring-down too damped to count its 21 crossings, as at ff and 85 C
       with q near 10, failed the whole proof of a least-area candidate on a
       row that variant does not hold.
     - Each temperature row is computed only where the variant holds it,
       and the ring-down runs at the temperature conditions, in the proof
       and in the final run, only where q_ring is held there.
   * - 53
     - A run without a winner named as nearest an unproven trial, whose
       start-up and temperature rows read as held.
     - The nearest trial is a proven one where any was proven
       (``tests/sizing/test_optimise.py``).
   * - 54
     - Trial 375's top cell drew two pairs of via2 of one net 295 and 370 nm
       apart on a channel track, under the via2 spacing (drc via2.2 at
       (68.25, 7.05) and (154.33, 1.8) um).
     - The channel router gives pins of a net closer than the via pitch one
       via2 and bridges them on metal 3 (``tests/layout/test_topcell.py``).
   * - 55
     - The fault patches of the sizing record carry the line numbers and
       values of the committed winner, so a new winner leaves them unable
       to apply.
     - They were rewritten for trial 375's record, with the figures their
       headers give (the hand sums 36 to 71 and 36 to 62.4, CC's length
       12.9 to 6.375 um).
   * - 56
     - On trial 375's extraction at ff and 85 C the ring-down settles about
       a differential offset of 0.42 mV, so its zero crossings end before
       the 21st and q_ring_temp gave no value there.
     - reson_tran counts the crossings of the late window's midpoint
       (``tests/benches/test_resonator.py`` rings a tank with Q = 14 behind
       a 4 mV offset; the zero-crossing measure failed on it). The winner
       was refreshed; q_ring moved by at most 0.23 %, at low_hot.
   * - 57
     - With the xhigh_po body drift applied, the extraction's q and q_ring
       fail at tt 85 C with typical R and C; sign-off, which excludes the
       drift, reads q 20.5.
     - The datasheet, study and pending rows say so.

No fault is added with these rows. The parts they would guard at the other
temperature, CC and the opamps' devices, are already faulted at the locked
corners (half_miller_capacitor fails pm1), and a row out of reach can't go
from pass to fail.
