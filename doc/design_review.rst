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
     - Spec rows pu_vs_kit_rise and pu_vs_kit_fall. signoff cannot take the kit's I/O cells into a bench, so both rows are pending with a 'tool:' reason, and ``python -m dovetail.study.pu_kit`` runs benches/skew.sp beside benches/skew_kit.sp at every corner: 0.321 to 0.697 of the kit's time after extraction on a falling D and 0.469 to 0.813 on a rising D, with lane 0's routed wires in the bench and both pre-drivers on the same pull-up and 10 pF pad.
   * - R2
     - The corners left out converter contention, and the cascoded leg of the paper is slower than a plain 3.3 V input device. At sf, -40 C, VDD 1.08 V and VDDIO 3.6 V a small converter never switched.
     - high
     - Corners sf_m40C and fs_125C are in the locked limits. The converter study compares the kit-style pair, the paper-style cascoded leg and the plan's baseline at all seven corners, and keeps only a candidate that switches at sf_m40C with VDD lowered to 0.9 V.
     - The study's switching case at sf_m40C and VDD = 0.9 V (doc/levelup_study.rst), signoff's logic check at every corner, and the arcs check of dovetail_levelup at sf_m40C and fs_125C.
   * - R3
     - No fixed symmetric delay holds 50 ps of skew at every corner: a delay tuned at typ_27C reached -340 ps at slow_125C.
     - high
     - The matching delay gets separate rise and fall delays and a mix of stage types fitted over all seven corners on the extracted netlists. The corners that miss are listed with their figures, and a 15 ps design-point row holds typ_27C.
     - Spec rows skew_rise, skew_fall, skew_rise_typ and skew_fall_typ on dovetail_delay_fixed in benches/skew.sp. They hold at every corner on the stand-in output stage, with the worst skew at -32.8 ps (slow_125C, falling D) and +0.4/-8.7 ps at typ_27C (build/signoff/dovetail/spec/skew/). The fit and its cross-checks (delay_fit.py, chain_fit.py, skew_fit.py and delay_checks.py in dovetail/study) have their own tests. The 20 ps stretch target is still missed at two corners and break-before-make at four. Those stretch rows stand on the pending list with their figures.
   * - R4
     - The planted faults pointed at rows that fail on a clean build or cannot be measured. With a converter leg open, PU sticks, both PU measures fail and the run is void, which catches nothing.
     - high
     - levelup_leg_open opens one leg in the layout only and is caught by lvs. levelup_leg_open_schematic opens it in layout and schematic alike and is caught by logic. delay_fixed_short is caught by spec:skew_rise_typ, which has margin on a clean build.
     - The faults check of every signoff run, for all three faults. delay_fixed_short (tests/faults/delay_fixed_short.patch) is caught by spec:skew_rise_typ, at 210.7 ps against the 15 ps limit at typ_27C, where the clean build gives 0.4 ps (signoff run, build/signoff/dovetail/).
   * - R5
     - Locking the limits might leave an empty locked pending list.
     - high, not confirmed
     - Only the limits file is locked. The pending list stays the project's.
     - The lock check of every signoff run.
   * - R6
     - The routed block left out dovetail_inv_lv and dovetail_inv_hv, and the routed check fails a listed cell with no instance.
     - medium
     - The routed block (flow/) has an observation lane that takes a 1.2 V input through dovetail_inv_lv and a converter into dovetail_inv_hv, beside four pad lanes. Every row cell has an instance.
     - The routed check's uses items, in every signoff run of signoff/dovetail.toml.
   * - R7
     - The CI budget left steps out and did not scale to 2 cores.
     - high
     - Every step has a budget line, CI prints each step's time, and the worker counts follow the cores found. The characteriser already takes its worker count from the machine.
     - The step times printed by .ci/run. The 2-core figure is measured once the first cells of both paths have landed (pending with the datasheets and primitives run).
   * - R8
     - Holding KLayout-PEX to 10 ps of the Magic skew is tighter than extractors agree: 5% on the PU path alone moves skew_fall by 42 ps.
     - medium
     - Path delays are compared within 5%, the difference in skew is reported as a figure, and all tuning is done on the Magic netlist.
     - The skew study's extraction ratios in doc/skew_study.rst, all tuning on the Magic netlists. The 5% test gave way to R19 below: the ratios are figures, not gates.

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
     - Row brownout_y (benches/levelup_brownout.sp) at every corner, with brownout_y_before showing that each run starts from Y high. The fault levelup_guard_open opens the hold device and must fail brownout_y. Row brownout_pu (benches/powerup.sp) holds the same case at PU through dovetail_taper_hv. The guard reached only VDDIO above about 2 V, so it was replaced by a VDD-missing detector keyed on VDD alone, and row late_vdd_pu (benches/late_vdd.sp) now loses VDD while VDDIO waits at 1.0, 1.5, 2.0 and 2.5 V. It holds at every corner and wait, and the fault vdd_missing_detector_stuck must fail it.
   * - 2
     - A fixed matching delay cannot hold skew_rise and skew_fall to 50 ps at every corner (R3 measured -340 ps at slow_125C), and no release may ship while the pending list holds a row.
     - Built as dovetail_delay_fixed, a branch of the converter's output: three 3.3 V inverters that follow the 3.3 V taper edge for edge, a level-down latch onto VDD and one 1.2 V stage. Its sizes are fitted on the extracted netlists over all seven corners (doc/matching_delay_study.rst). The fit's point reaches a worst skew of 23.4 ps (fs_125C, rising D) with 6.6 ps at typ_27C.
     - The rows skew_rise, skew_fall, skew_rise_typ and skew_fall_typ at every corner; the fault delay_fixed_short, which must fail skew_rise_typ.
   * - 3
     - benches/skew.sp joins separately extracted cells with ideal wires, so the routed wires between cells, which differ between PU and PD and between lanes, never enter the skew rows. About 8 fF behind a 4 kohm driver moves PU by about 22 ps.
     - The lane's cells sit at fixed sites in flow/block.tcl. The router takes each lane its own way (4.07 to 5.79 fF on the converter's output across the four lanes), so make block copies lane 0's wires into the other lanes. OpenROAD extracts them with the kit's OpenRCX rules, and benches/skew.sp runs the cells with lane 0's wires between them. The wires move skew_rise by +2.0 to +7.2 ps and skew_fall by less than 0.6 ps, to +9.9 and -1.9 ps at typ_27C (``python -m dovetail.study.lane_skew``).
     - The skew rows at every corner on the bench with lane 0's wires. ``make wires`` holds each lane net's wire capacitance equal across the lanes within 1% and holds D[0] to a formula in its length and the kit's layer figures. The fault lanes_not_stepped leaves the router's own wires in every lane and must fail ``make wires``.

Review of the changed pull-down path
------------------------------------

The plan's pull-down path now branches off the converter's output. Its review worked the new path through pre-layout runs and found five more cases, R9 to R13. The lane-wire bench of R12 is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25

   * - #
     - What fails
     - What we did
     - Covered by
   * - R10
     - On a falling D the pull-up path took 0.835 (typ_27C), 0.853 (typ_125C), 0.959 (fast_m40C) and 1.083 (fs_125C) of the kit pre-driver's time before extraction, against a limit of 0.85. Most of it was the converter's slow falling output, 517 ps into 10 fF at typ_27C after extraction.
     - dovetail_levelup was resized and redrawn. The legs grew from 4.8 to 9.6 um and the xb-side cross PMOS from 0.6 to 1.5 um, and the output PMOS went from 2.0 to 1.6 um. The cell went from 19.0 to 11.0 um wide. After extraction the falling output is 31 to 33% faster at every corner (355 ps at typ_27C, 433 ps at fs_125C, 233 ps at fast_m40C), and the rising output is faster too. The sizing study's switching case at sf_m40C with VDD at 0.9 V, its power-up runs and its brownout case still pass, and so does the row brownout_y on the extracted cell. dovetail_taper_hv then took the rest: its first PMOS went from 0.72 to 2.40 um and its second NMOS from 1.5 to 2.5 um (doc/taper_study.rst). With both cells extracted and the matching delay also on the converter's output, the falling-D path takes 0.321 to 0.733 of the kit's time and the rising-D path 0.444 to 0.741, worst at fs_125C and typ_m40C. With lane 0's routed wires added to the bench these became 0.333 to 0.761 and 0.466 to 0.788.
     - The rows pu_vs_kit_rise and pu_vs_kit_fall at every corner, pending with a 'tool:' reason while signoff cannot take the kit's cell into a bench; meanwhile ``python -m dovetail.study.pu_kit`` on the extracted cells, with the kit's figures at typ_27C held to R1's by a test. The converter study's falling-edge stage (doc/levelup_study.rst) and the taper study.
   * - R9
     - No pull-down path that starts at D holds 50 ps at every corner, because 1.2 V devices cannot follow the 3.3 V taper where VDD and VDDIO move apart. Before layout a 1.2 V chain reached 221 ps and a replica converter 112 ps.
     - The pull-down path branches off the converter's output (dovetail_delay_fixed). On the stand-in output stage the refit keeps a worst skew of 32.7 ps at the seven corners (slow_125C, falling D) and 33.4 ps over the supply box. A chain of 1.2 V inverters from D, fitted by the same rule on the same bench at the seven corners, reaches 172.0 ps (fs_125C, falling D).
     - The skew rows at every corner; the chain's fit in doc/matching_delay_study.rst (``python -m dovetail.study.chain_fit``).
   * - R11
     - With VDD up, a stale latch held PD high while VDDIO came back and the pull-up was already on, for about 1 us.
     - First XPRESET, a 3.3 V PMOS on VDD with its gate on VDDIO, which pulled Y up while VDDIO was below about VDD - \|Vtp\|. It is replaced by a VDDIO-low detector that holds Y high below 1.33 to 1.44 V of VDDIO, and XSET still pulls yb down, so the latch holds PD low until the 3.3 V stages take over. On the sequence of R11 the pull-up is never on while the pull-down is at any corner.
     - Row vddio_return_overlap (benches/vddio_dip.sp) at every corner, with vddio_return_pu_after and vddio_return_pd_after showing that each run ends as it should; the detectors' skew cost in ``make detectors``.
   * - R12
     - The latch output is the sensitive net: before layout each fF on it moved skew_rise by 2.3 ps at typ_27C and 3.9 ps at slow_125C.
     - dovetail_taper_lv abuts dovetail_delay_fixed with the two pins facing (Y at the right edge, A at the left), and the fit extracts the two as one pair with the link between the pins. On the extracted cell each fF moves skew_rise by -0.9 ps at typ_27C and -1.5 ps at slow_125C, with XUP_Y helping Y rise.
     - The fit's pairs; the skew per fF in doc/matching_delay_study.rst and the load slope of the cell's Liberty tables. The skew rows on the bench with lane 0's routed wires, where the link is a 0.5 um Metal2 jog of 0.04 fF. On the extracted cells the converter's output is less neutral than before layout: each fF there moves skew_rise by 0.6 to 1.5 ps (``python -m dovetail.study.lane_skew``, its run with 1.8 fF added), so the 5.8 fF of its routed wire counts, and the lanes are stepped from lane 0 to keep it equal in every lane.
   * - R13
     - A grid that follows the core count breaks the rebuilt check.
     - The fit's grids (27 points with XUP_Y and 9 without), its 31 supply points and its 30 mismatch seeds are fixed counts, and only its worker count follows the cores, as in the characteriser.
     - The rebuilt check of every signoff run; tests/test_delay_fit.py holds the grid's size.

Review of the matching delay
----------------------------

The built matching delay was then read by a reviewer who had no part in it, working its cases through ngspice runs on the extracted cells (runs in build/study/review/). Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25

   * - #
     - What fails
     - What we did
     - Covered by
   * - M1
     - With VDD up and D = 0, VDDIO dips to between about 0.6 and 1.1 V and D rises. XPRESET only acts below about VDD - \|Vtp\|, and the 3.3 V stages only write the latch above about 1.1 V, so the latch keeps Y = 0 and PD stays high while the converter already drives PU low. The overlap lasts the whole dip at typ_27C, typ_m40C, slow_125C and sf_m40C, with 26 to 407 uA through a stand-in output stage.
     - A VDDIO-low detector in the matching delay holds Y high (PD low) while VDDIO is below 1.33 to 1.44 V, above the stages' write level. Row vddio_dip_overlap runs dips to 0.0, 0.4, 0.8, 1.2 and 1.6 V and holds at every corner and dip.
     - Row vddio_dip_overlap (benches/vddio_dip.sp) over its sweep; the fault vddio_low_detector_stuck, which must fail it.
   * - M2
     - Outside the seven corners skew_rise passes 50 ps at 10 of 60 crossed-supply points, from +76.6 ps (sf, 125 C, VDD 1.32 V, VDDIO 3.0 V) to -63.1 ps (ss, -40 C, 1.08/3.6 V). On a rising D the PD edge is carried by 1.2 V devices alone, and skew_rise moves by 190 to 300 ps per volt of VDD.
     - Listed on the pending list with the review's figures. The limits apply at the seven corners, which all hold.
     - The review's sweep (build/study/review/skewgrid/); the pending row review:skew_outside_corners.
   * - M3
     - With the kit's mismatch models, skew_rise at typ_27C has a 5.6 ps sigma about its 7.9 ps mean, and 2 of 25 seeds pass the 15 ps design point. No sample passes 50 ps at typ_27C, slow_125C or fs_125C.
     - Rows over 30 mismatch samples in signoff, and the fit reports the mismatch of its point and its neighbours.
     - Rows skew_rise_mc and skew_fall_mc, 30 samples at typ_27C each within 50 ps, with stretch rows on 3 sigma within 25 ps; the mismatch of the fit's point and its neighbours in doc/matching_delay_study.rst.
   * - M4
     - The study page called the Liberty load slope the skew per fF, which it is not. Nothing held the committed schematic to the fit's choice. The fit and the cross-checks judged a run by its exit code and measures only. A layout error behind the preset's placement search was hidden.
     - The page now works the skew per fF out from the Liberty tables of both cells, as a timing tool would, and sets it beside the simulated figure. A test holds the schematic to the fit's choice. Every run's log is checked for ngspice's error lines. The placement search reports every distinct reason.
     - ``python -m dovetail.study.delay_checks``, which fails when the two skew figures differ by more than 20%; tests/test_delay_fit.py.

Checked and found sound by the same review: the skew at the seven corners (within 0.5 ps of the fit), the vddio_return case and the older power-up rows, VDDIO lost and back with D held at 0 or 1, VDD lost and back with VDDIO up, 100 us VDDIO ramps with D rising at VDDIO = 0.8 V, the static current at 125 C over five processes and both supply extremes (at most 51 nA from VDD and 1.3 nA from VDDIO), the planted fault delay_fixed_short (skew_rise +238 ps at typ_27C against +3.7 ps for the clean schematic), and narrow D pulses of 150 to 700 ps.

Review of the output stage, supply detection and the supply box
---------------------------------------------------------------

Three runs outside the project on the extracted cells came first: the pre-driver into a stand-in output stage beside the kit's, a mismatch draw with seeds the project never used, and an OpenROAD probe of the committed LEFs. The plan then gained the stand-in stage in the skew bench, the supply detectors and rows over the supply box and mismatch, and a third reading of it found six cases, R14 to R19. R16 was taken first, with the detectors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25

   * - #
     - What fails
     - What we did
     - Covered by
   * - R14
     - The matching delay was fitted to loads that no pad has. With the pull-up's drain on a 10 pF pad and the pull-down under a cascode gated on VDD, the same extracted cells went from +6.2 to -11.8 ps of skew_rise at typ_27C and from -24.0 to -48.1 ps at slow_125C, negative at five corners, so the pull-up turned on before the pull-down was off.
     - benches/skew.sp drives the stand-in stage: the kit's 16 mA pull-up onto a 10 pF pad, a 40 um thin-oxide pull-down under a 960 um cascode on VDD, the width at which the pad falls within 10% of its rise at typ_27C (doc/output_stage.rst). The matching delay was refitted on this bench with the detectors and lane 0's wires in place, over the seven corners and the supply box together, and gained XUP_Y, a 3.3 V NMOS from VDD onto the latch node. In signoff's run the kept point has +0.4/-8.7 ps at typ_27C and a worst of -32.8 ps at the seven corners (slow_125C, falling D).
     - The locked skew rows on the new bench at every corner; ``make stage``, which fails if the bench's cascode is not the least that matches the pad's edges or the pad misses half of VDDIO at any corner; doc/matching_delay_study.rst (``python -m dovetail.study.delay_fit``).
   * - R15
     - Crowbar read at the pad grows with the cascode and not with the overlap: 0.32 to 3.31 pC at typ_27C for 80 to 960 um of cascode, while 0.05 pC passed the thin-oxide device.
     - The bench reads the current at the sources of the two driven devices and integrates the smaller of the two, zero where either is negative, from each edge of D to the next. Rows crowbar_rise and crowbar_fall hold it to 0.10 pC at every corner, with stretch rows at 0.02 pC. The same integral over the model's channel currents is set beside it at every corner, because the displacement current of the device that turns off runs against its channel current (at typ_27C 0.0010 pC at the sources against 0.0099 pC in the channels on a rising D).
     - Rows crowbar_rise and crowbar_fall; tests/test_stage.py, which runs the bench's own crowbar lines on made-up currents against the charges those currents give (1 mA for 1 ns is 1 pC), in either order of the two currents and with one negative; doc/output_stage.rst (``python -m dovetail.study.stage``).
   * - R16
     - The overlap rows took the highest PD while PU was below 90% of VDDIO. PU passes 90% some 0.3 to 0.7 ns before PD falls below 10% of VDD on any rising D, so a dip to 1.6 V that the latch rides through read 100% at every corner with a 0.1 ns step, and the verdict hung on the step.
     - The rows now take how long the pull-up is on while the pull-down still is, with the whole pre-driver into the stand-in stage. On the cells before the detectors a stale latch at a 0.8 V dip reads 2808 ns at typ_27C and an ordinary edge at a 1.6 V dip reads 0 ns, and the stale figure moves by 3% when the step limit is halved. An ordinary edge at a 1.6 V dip reads 0 to 1.14 ns on the cells as now drawn depending on the step, far from the 10 ns limit either way. It stands on the pending list.
     - Rows vddio_dip_overlap and vddio_return_overlap (benches/vddio_dip.sp); tests/test_overlap_row.py, which holds the row to both cases on the earlier cells; the faults vdd_missing_detector_stuck and vddio_low_detector_stuck.
   * - R17
     - The supply box leaves almost no room: on the stand-in stage skew_rise ran from -65.6 ps (slow_125C, 1.08/3.6 V) to +31.8 ps (sf_m40C, 1.32/3.0 V) over the 28 box points, because VDD moves only the 1.2 V part of the pull-down path (50 to 64 ps of skew_rise from 1.08 to 1.32 V).
     - The fit runs every point at 31 supply points (the seven corners and each corner's box). XUP_Y pulls Y up from VDD with its gate on a2, which swings to VDDIO, so Y's rise no longer rests on the 1.2 V latch PMOS alone. The latch with it reaches 33.4 ps at worst over all 31 points, against 43.0 ps for the best point of the same grid without it. What is left of VDD in the rising-D edge sits in dovetail_taper_lv, a 1.2 V inverter that no change inside the matching delay reaches.
     - Rows skew_rise_box and skew_fall_box at every corner; the comparison of both grids in doc/matching_delay_study.rst.
   * - R18
     - The plan quoted the pull-up's load sensitivity as moves of -51 to +188 ps; the shifts from the bench value are -105.9 to +207.9 ps.
     - The plan quotes the shifts.
     - None needed.
   * - R19
     - The skew study's 5% path gate between extractors cannot hold: KLayout-PEX put 23 to 34% less wiring capacitance on the signal nets, and all 18 path delays came out 7 to 11% shorter than on Magic's netlists.
     - The skew rows' limits are to hold on the KLayout-PEX netlists, path and net ratios are reported as figures, and a field-solver run or a hand calculation on one net says which extraction it supports.
     - doc/skew_study.rst, from `python -m dovetail.study.skew_study --check` in `make test` (run build/study/skew/). Every skew row holds on the KLayout-PEX netlists at every corner. The path ratios run from 0.891 to 0.934 and the net ratios from 0.568 to 1.118. A hand calculation on the matching delay's Y, with a two-dimensional field solution for the coupling of facing wires, supports Magic's figure.
   * - R20
     - At 133 MHz into 10 pF the pad does not settle at slow_125C or sf_m40C. The rising-D crowbar fails at both, skew_fall at slow_125C with a kit buffer's D.
     - The README states the settled-pad condition.
     - None needed.
