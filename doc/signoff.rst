Project rows and planted faults
===============================

Besides the locked rows of the specification, ``signoff/dovetail.toml`` holds rows of the project's own. Each runs at the seven corners on the extracted cells unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Holds
   * - crowbar_rise, crowbar_fall
     - benches/skew.sp
     - the charge that passes the pull-up and the thin-oxide pull-down at once on each edge of D, read at their sources: at most 0.10 pC, with stretch rows at 0.02 pC
   * - skew_rise_box, skew_fall_box
     - benches/skew.sp
     - the skew rows' 50 ps with VDD at 1.08 and 1.32 V and VDDIO at 3.0 and 3.6 V, four points at each corner
   * - skew_rise_mc, skew_fall_mc
     - benches/skew.sp
     - the skew of every one of 30 mismatch samples at typ_27C within 50 ps, with stretch rows on 3 sigma about the mean within 25 ps
   * - brownout_y, brownout_y_before
     - benches/levelup_brownout.sp
     - VDD is lost while Y of dovetail_levelup is high, and VDDIO dips to 1 V and comes back: Y must then stay at most 10% of VDDIO
   * - brownout_pu, brownout_pu_before
     - benches/powerup.sp
     - the same case seen at PU through dovetail_taper_hv: PU must end at least 90% of VDDIO
   * - late_vdd_pu, late_vdd_pu_before
     - benches/late_vdd.sp
     - VDD is lost with D = 1 while VDDIO waits at 1.0, 1.5, 2.0 or 2.5 V, then VDDIO ramps up: PU must stay at least 90% of VDDIO, and each case must start with the pull-up on
   * - vddio_dip_overlap, vddio_dip_pd_before
     - benches/vddio_dip.sp
     - with VDD up and D = 0, VDDIO dips to 0.0, 0.4, 0.8, 1.2 or 1.6 V, D rises and VDDIO returns, into the stand-in output stage: the pull-up may be on while the pull-down still is for at most 10 ns, and each case must start with PD high
   * - vddio_return_overlap, vddio_return_pu_after, vddio_return_pd_after
     - benches/vddio_dip.sp
     - the same with VDDIO lost to 0 V, and the run must end with PU and PD low
   * - static_vddio_d0, static_vddio_d1
     - benches/static.sp
     - one lane's current from VDDIO with both supplies up and D at 0 or at 1: at most 1 uA

The skew bench runs once per corner for the locked skew rows, the crowbar rows and pu_high and pu_low, which share those seven runs; 28 more times for the supply box and 30 times for the mismatch samples, 65 runs in all. One run takes 11 to 15 s on one thread, so the box rows cost about 6 and the mismatch rows about 7 minutes of one core, under a minute each on 8 cores. In the signoff run of this revision the skew bench's 65 runs spanned 168 s and the whole spec check 216 s on 8 cores (build/signoff/dovetail/spec/).

The planted faults live in ``tests/faults`` as patches that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - levelup_leg_open
     - one leg's drain left off its cross-coupled node, in layout only
     - lvs
   * - levelup_leg_open_schematic
     - the same leg opened in layout and schematic alike
     - logic
   * - levelup_guard_open
     - the VDD-missing detector's hold device opened in layout and schematic alike
     - spec:brownout_y
   * - delay_fixed_short
     - the matching delay's first 3.3 V stage and its boost XUP_Y dropped and the latch's other output taken, so Y = A still holds, in layout and schematic alike
     - spec:skew_rise_typ
   * - lane_cell_outside
     - the last pad lane's right tap placed at 79.0 um in flow/block.tcl, 1.0 um into the observation lane's window, with the placement still legal
     - make lanes
   * - lanes_not_stepped
     - the step that copies lane 0's wires into the other lanes returns the routed DEF unchanged
     - make wires
   * - vdd_missing_detector_stuck
     - the VDD-missing detector's output held inactive: the hold device's gate on VSS, in layout and schematic alike
     - spec:late_vdd_pu
   * - vddio_low_detector_stuck
     - the VDDIO-low detector's output held inactive: the hold device's gate on yb in place of ok, in layout and schematic alike
     - spec:vddio_dip_overlap
