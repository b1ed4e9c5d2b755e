Supply detectors
================

Each pad lane carries its own two detectors, one in the converter and one in the matching delay, so a lane stands alone and no cell gained a port.

.. list-table::
   :header-rows: 1

   * - Detector
     - Cell
     - Senses
     - Acts on
     - Devices
   * - VDD-missing
     - dovetail_levelup
     - VDD on the gates of a weak feed from VDDIO and of XDET_N
     - x, through XHOLD, so Y goes low and PU high (pull-up off)
     - XFEED_1 to XFEED_5 (3.3 V PMOS, 0.3/5.0 um each, in series), XDET_N, XHOLD
   * - VDDIO-low
     - dovetail_delay_fixed
     - VDDIO on the gate of XSENSE, which passes VDD to node s
     - Y, through XHOLD_Y, so PD stays low
     - XSENSE, XSENSE_PD (0.3/5.0 um), two 1.2 V inverters to ok, XHOLD_Y (1.2 V PMOS, 1.0 um)

The VDD-missing detector must work on VDD alone at any VDDIO from 1.0 to 3.6 V. A plain VDDIO - VDD detector cannot, because that difference already spans 1.68 to 2.52 V in normal operation. XDET_N holds node miss low while VDD is up. The feed's gates sit on VDD, so with VDD up it passes only the current that XDET_N sinks, and once VDD is gone it raises miss even at a VDDIO of 1.0 V. XHOLD then pulls x low, the cross-coupled pair flips and Y goes low. The feed's current is the detector's whole cost in static current. It sets the length of the feed, which we chose with a short study on the extracted converter (``python -m dovetail.study.detectors``, run build/study/detectors/):

.. list-table::
   :header-rows: 1

   * - Feed, five devices of 0.3 um by
     - 2 um
     - 3 um
     - 4 um
     - 5 um
     - 7 um
   * - highest current from VDDIO, uA (sf_m40C)
     - 2.24
     - 1.47
     - 1.09
     - 0.86
     - 0.61
   * - lowest PU after VDD is lost at a 1.0 V VDDIO, %
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 99.9

Every length holds PU high after VDD is lost, so the current alone decides. For the 5 um feed the study's 0.864 uA at sf_m40C, the converter alone at a DC operating point, equals the 0.8643 uA that signoff's run of benches/static.sp gives for the whole lane. With a detector in each lane, 5 um is the shortest feed under 1 uA per lane. One detector shared by the four pad lanes would have met that with 2 um and a quarter of the gate area, but it needs a row cell of its own and a new input on every converter, with its views and the routing across the block. We kept the detector in each converter. The feed is drawn as five Activ strips stacked up the 3.3 V PMOS band under one gate, so the converter grew only from 11.0 to 11.5 um, and to 12.0 um so that a pad lane's cells take an even number of sites (181.4 um2, 15.1 um2 more than the 11.0 um cell).

The VDDIO-low detector sits in the VDD domain and draws nothing from VDDIO. XSENSE, a 3.3 V NMOS with its drain on VDD and its gate on VDDIO, pulls s up to VDD only once VDDIO is about VDD/2 plus a threshold above it, and the long XSENSE_PD pulls s down otherwise. Two 1.2 V inverters turn s into ok, which is low while VDDIO is low, and XHOLD_Y then holds Y at VDD against a 3.3 V latch NMOS that can only see VDDIO on its gate. A lane draws 0.64 to 2.51 uA from VDD, most of it through that pull-down (signoff's run of benches/static.sp, build/signoff/dovetail/spec/static/). The matching delay grew from 14.5 to 20.5 um (310.0 um2), 20.0 um for the detector and one more site so that its count of sites is odd.

The trip levels, each found by a transient with the supply falling over 200 us and checked against a DC sweep of the same supply (``make detectors``, which fails on a pair more than 5% apart):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD missing below, V, at a VDDIO of 1.0 / 1.5 / 2.5 V / its own
     - VDDIO low below, V
   * - typ_27C
     - 0.377 / 0.505 / 0.588 / 0.619 (transient 0.6194, DC 0.6195)
     - 1.402 (transient 1.4018, DC 1.4021)
   * - typ_m40C
     - 0.396 / 0.555 / 0.632 / 0.658
     - 1.430
   * - typ_125C
     - 0.316 / 0.414 / 0.501 / 0.540
     - 1.350
   * - slow_125C
     - 0.352 / 0.468 / 0.564 / 0.591
     - 1.327
   * - fast_m40C
     - 0.379 / 0.502 / 0.567 / 0.598
     - 1.444
   * - sf_m40C
     - 0.427 / 0.590 / 0.669 / 0.702
     - 1.416
   * - fs_125C
     - 0.281 / 0.378 / 0.463 / 0.489
     - 1.357

At each corner's own VDDIO the VDD-missing detector acts below 0.49 to 0.70 V, about half of the lowest VDD of 1.08 V. At a VDDIO of 1.0 V its feed is weaker and it acts only below 0.28 to 0.43 V, which falls short of that and stands on the pending list. A weaker XDET_N raised the low-VDDIO figures but put the trip at 0.93 V at sf_m40C, too near VDD. The VDDIO-low detector acts below 1.33 to 1.44 V, above the 1.09 V at which the 3.3 V stages first write the latch.

What the detectors do in the sequences that failed before, in signoff's runs of the extracted cells (``signoff run signoff/dovetail.toml``, build/signoff/dovetail/spec/):

.. list-table::
   :header-rows: 1

   * - Row
     - Sweep
     - Result
     - Limit
   * - late_vdd_pu
     - VDDIO waits at 1.0, 1.5, 2.0, 2.5 V
     - PU at 99.70% of VDDIO or more
     - at least 90%
   * - vddio_dip_overlap
     - VDDIO dips to 0.0, 0.4, 0.8, 1.2, 1.6 V
     - 0 ns at every corner and dip, except 2.05 ns at typ_125C and 2.07 ns at fs_125C with a 1.6 V dip
     - at most 10 ns
   * - static_vddio_d0, static_vddio_d1
     - D at 0 and at 1, both supplies up
     - 0.163 uA (fs_125C) to 0.864 uA (sf_m40C) from VDDIO per lane
     - at most 1 uA

The overlap rows measure how long the pull-up is on (PU below 90% of VDDIO) while the pull-down still is (PD above 10% of VDD), in benches/vddio_dip.sp with the whole pre-driver into the plan's stand-in output stage. As first written they took the highest PD while PU was below 90%, which counted every rising D. On the cells before the detectors (tests/cases/detectors/before), a stale latch at a 0.8 V dip reads 2808 ns at typ_27C and an ordinary edge at a 1.6 V dip reads 0 ns, and tests/test_overlap_row.py holds the row to both. The stale figure moves by 3% when the step limit is halved from 10 to 5 ns. On the cells before the matching delay gained XUP_Y, an ordinary edge at a 1.6 V dip did not hold that well: it read 0 to 2.1 ns depending on the corner and the step. On the refitted cells it reads 0 ns at every corner with either step limit, extracted or not (signoff's run, build/signoff/dovetail/spec/vddio/, and tests/test_overlap_row.py at fast_m40C).

Taking the two hold devices out of the extracted netlists moves the skew by at most 1.2 ps (slow_125C, rising D) on the refitted matching delay and the stand-in output stage, under the 3 ps the detectors may cost. ``make detectors`` runs this too and fails on a cost past 3 ps (run build/study/detector_skew/):

.. list-table::
   :header-rows: 1

   * - Corner
     - skew_rise with / without (ps)
     - skew_fall with / without (ps)
   * - typ_27C
     - 0.44 / 1.11
     - -8.69 / -8.31
   * - typ_m40C
     - -5.88 / -5.25
     - -8.00 / -7.64
   * - typ_125C
     - 10.49 / 11.21
     - -7.78 / -7.31
   * - slow_125C
     - -30.59 / -29.35
     - -32.77 / -32.12
   * - fast_m40C
     - 16.28 / 16.66
     - -1.87 / -1.55
   * - sf_m40C
     - -9.09 / -8.49
     - -23.65 / -23.35
   * - fs_125C
     - 5.53 / 6.30
     - 2.04 / 2.56

Both runs hold lane 0's wires and the wiring that the detectors added, and the "with" figures equal signoff's own run of benches/skew.sp to the printed digits.
