Design review findings
======================

The first plan was read by a design review that worked its cases through pre-layout ngspice runs with the kit's models. This table is the project's record of its eight findings: the case that failed, what we changed, and the test or run that now covers it. Where the cover comes with a part that is not built yet, the row names that part, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed 1.0 ns limit from D to PU cannot be met at slow_125C: the best of 96 sizings gave 935/1360 ps there, and the kit's own pre-driver takes 1921/2318 ps.
     - high
     - The absolute limit is dropped. Our D-to-PU delay must be at most 0.85 of the kit pre-driver's (sg13g2_GateLevelUpInv) in the same bench, on each edge, at every corner.
     - Spec rows pu_vs_kit_rise and pu_vs_kit_fall. signoff cannot take the kit's I/O cells into a bench, so both rows are pending with a 'tool:' reason, and ``python -m dovetail.study.pu_kit`` runs benches/skew.sp beside benches/skew_kit.sp at every corner: 0.312 to 0.711 of the kit's time after extraction.
   * - R2
     - The corners left out converter contention, and the cascoded leg of the paper is slower than a plain 3.3 V input device. At sf, -40 C, VDD 1.08 V and VDDIO 3.6 V a small converter never switched.
     - high
     - Corners sf_m40C and fs_125C are in the locked limits. The converter study compares the kit-style pair, the paper-style cascoded leg and the plan's baseline at all seven corners, and keeps only a candidate that switches at sf_m40C with VDD lowered to 0.9 V.
     - The study's switching case at sf_m40C and VDD = 0.9 V (doc/levelup_study.rst), signoff's logic check at every corner, and the arcs check of dovetail_levelup at sf_m40C and fs_125C.
   * - R3
     - No fixed symmetric delay holds 50 ps of skew at every corner: a delay tuned at typ_27C reached -340 ps at slow_125C.
     - high
     - The matching delay gets separate rise and fall delays and a mix of stage types fitted over all seven corners on the extracted netlists. The corners that miss are listed with their figures, and a 15 ps design-point row holds typ_27C.
     - Spec rows skew_rise, skew_fall, skew_rise_typ and skew_fall_typ, and the fit's own tests. Both come with dovetail_delay_fixed (pending).
   * - R4
     - The planted faults pointed at rows that fail on a clean build or cannot be measured. With a converter leg open, PU sticks, both PU measures fail and the run is void, which catches nothing.
     - high
     - levelup_leg_open opens one leg in the layout only and is caught by lvs. levelup_leg_open_schematic opens it in layout and schematic alike and is caught by logic. delay_fixed_short is caught by spec:skew_rise_typ, which has margin on a clean build.
     - The faults check of every signoff run for the two leg-open faults. delay_fixed_short comes with the matching delay (pending).
   * - R5
     - Locking the limits might leave an empty locked pending list.
     - high, not confirmed
     - Only the limits file is locked. The pending list stays the project's.
     - The lock check of every signoff run.
   * - R6
     - The routed block left out dovetail_inv_lv and dovetail_inv_hv, and the routed check fails a listed cell with no instance.
     - medium
     - An observation lane uses both inverters in a real role.
     - The routed check's uses items, with the routed block (pending).
   * - R7
     - The CI budget left steps out and did not scale to 2 cores.
     - high
     - Every step has a budget line, CI prints each step's time, and the worker counts follow the cores found. The characteriser already takes its worker count from the machine.
     - The step times printed by .ci/run. The 2-core figure is measured once the first cells of both paths have landed (pending with the datasheets and primitives run).
   * - R8
     - Holding KLayout-PEX to 10 ps of the Magic skew is tighter than extractors agree: 5% on the PU path alone moves skew_fall by 42 ps.
     - medium
     - Path delays are compared within 5%, the difference in skew is reported as a figure, and all tuning is done on the Magic netlist.
     - The skew study's extraction table and its test just past 5% (pending with the study).

Second review
-------------

A second reading of the plan and the specification found three more cases. Each held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25

   * - Case
     - What fails
     - What we did
     - Covered by
   * - 1
     - The converter keeps an old Y = 1 state when VDD is lost while A is high, because both legs turn off and nothing decides the latch again. After VDDIO dips and comes back, Y stays at 100% of VDDIO, so the pad's pull-up stays on. The planned power-up bench starts from VDD already off and cannot see this.
     - dovetail_levelup gained a guard powered from VDDIO. Two diode-connected 3.3 V PMOS bias a detector whose gate is on VDD, so it is off while VDD is up and draws at most 106 nA from VDDIO (typ_125C, in the sizing study's static runs). With VDD gone, the detector raises a node that turns on a small NMOS on x, the pair flips and Y goes low. With the hold device opened, the extracted cell ends the brownout with Y at 99.997 to 100% of VDDIO at all seven corners (the faults check of ``signoff run signoff/dovetail.toml``).
     - Row brownout_y (benches/levelup_brownout.sp) at every corner, with brownout_y_before showing that each run starts from Y high. The fault levelup_guard_open opens the hold device and must fail brownout_y. Row brownout_pu (benches/powerup.sp) holds the same case at PU through dovetail_taper_hv. Row late_vdd_pu loses VDD while VDDIO waits at 1.5 V, below the guard's reach at five corners, and stands on the pending list with its figures.
   * - 2
     - A fixed matching delay cannot hold skew_rise and skew_fall to 50 ps at every corner (R3 measured -340 ps at slow_125C), and no release may ship while the pending list holds a row.
     - Not built yet. The pull-down path must be held to the locked skew rows at every corner as they stand. A path that tracks the converter (a replica converter and 3.3 V stages stepping down into the 1.2 V taper) is the first candidate for it.
     - The skew rows, with the taper buffers and the matching delay (pending).
   * - 3
     - benches/skew.sp joins separately extracted cells with ideal wires, so the routed wires between cells, which differ between PU and PD and between lanes, never enter the skew rows. About 8 fF behind a 4 kohm driver moves PU by about 22 ps.
     - Not built yet. A lane's cell placement and internal routes must be fixed, and its extracted wire parasitics must be part of the skew bench, so the same skew rows judge the routed pre-driver.
     - The skew bench and the routed block (pending).

Review of the changed pull-down path
------------------------------------

The plan's pull-down path now branches off the converter's output. Its review worked the new path through pre-layout runs and found five more cases, R9 to R13. R10 concerns the pull-up path, the converter and the 3.3 V taper, and is recorded here. The others concern the matching delay and the routed lane, and are recorded with those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25

   * - #
     - What fails
     - What we did
     - Covered by
   * - R10
     - On a falling D the pull-up path took 0.835 (typ_27C), 0.853 (typ_125C), 0.959 (fast_m40C) and 1.083 (fs_125C) of the kit pre-driver's time before extraction, against a limit of 0.85. Most of it was the converter's slow falling output, 517 ps into 10 fF at typ_27C after extraction.
     - dovetail_levelup was resized and redrawn. The legs grew from 4.8 to 9.6 um and the xb-side cross PMOS from 0.6 to 1.5 um, and the output PMOS went from 2.0 to 1.6 um. The cell went from 19.0 to 11.0 um wide. After extraction the falling output is 31 to 33% faster at every corner (355 ps at typ_27C, 433 ps at fs_125C, 233 ps at fast_m40C), and the rising output is faster too. The sizing study's switching case at sf_m40C with VDD at 0.9 V, its power-up runs and its brownout case still pass, and so does the row brownout_y on the extracted cell. dovetail_taper_hv then took the rest: its first PMOS went from 0.72 to 2.40 um and its second NMOS from 1.5 to 2.5 um (doc/taper_study.rst). With both cells extracted, the falling-D path takes 0.312 to 0.711 of the kit's time and the rising-D path 0.425 to 0.705, worst at fs_125C and typ_m40C.
     - The rows pu_vs_kit_rise and pu_vs_kit_fall at every corner, pending with a 'tool:' reason while signoff cannot take the kit's cell into a bench; meanwhile ``python -m dovetail.study.pu_kit`` on the extracted cells, with the kit's figures at typ_27C held to R1's by a test. The converter study's falling-edge stage (doc/levelup_study.rst) and the taper study.
