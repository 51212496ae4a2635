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
cases) and each finding of the first review of the opamp release (five
findings and a fault draw) into the project. A finding is closed only by the
test or run named in its row; a part that is not built yet names its row in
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
     - ``lugsize/models.py`` writes one include per ``[[corner]]`` entry, with
       the passive corner swapped in; every project simulation uses it.
     - ``tests/test_corner_include.py``: ota1_ac at ss and ff through
       ``signoff sim --schematic`` and through the include, every figure
       within 0.5 %.
   * - 2
     - The opamp bench returned C1, RZ1 and RQ to the driven input or to an
       AC ground, so the measured ugf and PM were wrong.
     - high
     - Every load branch of ``benches/ota1_ac.sp`` and ``ota2_ac.sp`` ends in
       a replica of its real node: return branches in RIN and RFB (RI2 for
       ota2) to VCM plus the input capacitance, RI2 and RFB into AC grounds.
     - ``tests/test_handsize.py``: a 57 MHz macro opamp reads 57 MHz in the
       ota1 load; ugf against gm1/(2 pi CC) from the operating point; signoff
       fault half_miller_capacitor (spec:pm1).
   * - 3
     - One IBIAS pin feeds both opamps' input diodes in parallel.
     - high
     - Each opamp has its own IBIAS port and reference current in the record;
       the resonator's bias block is not built yet.
     - not built yet: ``bench:tail_current``.
   * - 4
     - Halving one CC moves PM by little in many designs, while Q falls.
     - medium
     - Fault half_miller_capacitor fails spec:pm1; the second entry on
       spec:q needs the resonator.
     - signoff fault half_miller_capacitor; the schematic with CC halved
       reads 49 to 53 deg. Not built yet: ``fault:half_miller_capacitor_q``.
   * - 5
     - The kit's combined library loads slowly and one evaluation cannot
       meet 3 s.
     - high
     - Per-corner includes load in about 0.3 s; one process per corner and
       the transient gate belong to the optimiser.
     - not built yet: ``size:optimiser``.
   * - 6
     - A merged resistor misses the heads that every drawn unit adds.
     - medium
     - Every resistor, in the cells and in the benches' loads, is written
       unit by unit; the f0 units are 2.85 um wide.
     - not built yet: ``layout:resonator`` (extracted against schematic f0).
   * - 7
     - f0 = 1/(2 pi R C) ignores finite fu; the plan's p2 relation put PM
       about 7 deg high.
     - low
     - ``lugsize/handsize.py`` scales R C by 1/(1 + 1.5 f0/fu) and uses the
       corrected p2, with the load conductance added.
     - ``tests/test_handsize.py``: hand ugf, p2 and PM of ota1 against its
       schematic at tt. Hand f0 against simulation is not built yet:
       ``resonator:spec:f0``.
   * - 8
     - ngspice drops the xhigh_po body's tc1, so the corners omit R drift.
     - medium
     - A study at the four R, C and temperature conditions.
     - not built yet: ``study:temperature``.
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
     - RFB in series; the patch edits the layout generator.
     - not built yet: ``fault:open_feedback_resistor``.
   * - 12
     - A failed simulation stops the optimiser or teaches it nothing.
     - medium
     - Failed trials complete as infeasible in the optimiser only; the
       project's other readers raise on a missing value (``lugsize/bench.py``
       raises on a failed measure or a missing figure).
     - ``tests/test_bench.py`` for the readers; the optimiser is not built
       yet: ``size:optimiser``.
   * - 13
     - Noise needs R under about 18.75 kOhm, and the capacitor grid may then
       not fit area_half.
     - low
     - The hand sizing takes R from the noise row at ss with a resistor share
       of the noise power (13.2 kOhm in design/hand.toml against a bound of 18.75 kOhm).
     - ``tests/test_handsize.py``: the R bound at ss. The area model is not
       built yet: ``size:area_model``.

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
     - not built yet
     - No resonator or optimiser exists to run it on. Rule for the optimiser:
       q and q_ring, with the kit's tc1 and tc2 applied at the study's four
       conditions, are constraints from the first sizing on, beside the
       signed-off corners. Pending: ``study:temperature_constraints``.
   * - 2
     - OUT1 is signed off without the next resonator's RIN, which lowers
       OTA1's gain and so Q in use.
     - fixed for ota1_ac; resonator benches not built yet
     - ``benches/ota1_ac.sp`` loads each output with the next block's RIN to
       VCM and 50 fF. With the schematic of this release, that load lowers
       ota1's DC gain by 3.1 to 3.3 dB and its ugf by 4 to 5 % at tt, ss
       and ff (one-off runs of ota1_ac with and without the branch);
       ``tests/test_second_review.py`` keeps the case at tt. Rule for the
       resonator benches: the same load on OUT1 and 50 fF on OUT2. Pending:
       ``bench:next_stage_load``.
   * - 3
     - PM on the extracted opamps leaves out the resonator's own wiring and
       capacitor-plate capacitance.
     - not built yet
     - 50 fF added to each output and each input of the ota1_ac and ota2_ac
       schematics lowered PM by 1.0 to 1.5 deg at tt and ff (one-off runs).
       Rule for extracted runs: the benches add each opamp's output and
       virtual-ground capacitance from the resonator's extraction. Pending:
       ``layout:opamp_resonator_parasitics``.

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
     - Benches ``ota1_op`` and ``ota2_op`` (``lugsize/oppoint.py``) print
       the supply current against the sizing record's plan and the least
       vds - vdsat over the transistors; project rows supply1, supply2
       (within 15 %) and saturation1, saturation2 (at least 50 mV).
     - signoff faults half_stage1_load and half_bias_diode, caught by
       spec:supply1 at tt, ss and ff; ``tests/test_oppoint.py``: supply
       current against IBIAS plus the PMOS drain currents at VDD within 1 %,
       and the tail's margin against ngspice's show.
   * - 3
     - With PDK_ROOT unset, ``python -m lugsize.models`` ended in a
       traceback; a sizing record with a line deleted from a table that does
       not feed the netlist was accepted.
     - ``lugsize.models`` prints one line and exits 1; ``lugsize/record.py``
       reads every table whole against a schema and names the table as the
       file writes it.
     - ``tests/test_models.py``; ``tests/test_record.py``: the first key of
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
       ``lugsize/handsize.py`` sent the reader to the plan.
     - Text corrected; ``make datasheet`` (``lugsize/datasheet.py``) writes
       the results table from the signoff run's values and names the run;
       the comments say what the code does and why.
     - ``tests/test_datasheet.py``.

5. Fault draw
-------------

The review drew twelve faults with seed 20261219, over the device sizes of
``design/hand.toml`` and the terminals, resistors and capacitors of the
opamp template, and ran each through ``signoff run --only drc,lvs,pex,spec``.
Seven were caught; the review names only the five survivors, which are
listed below. The state after this release comes from one-off runs of
``ota*_ac``, ``ota*_cm`` and ``ota*_op`` on the patched schematic at tt, ss
and ff, and for the two entries from the faults check of ``signoff run``.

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
