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
     - Spec rows pu_vs_kit_rise and pu_vs_kit_fall, measured by benches/skew.sp, which comes with the taper buffers and the matching delay (pending).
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
