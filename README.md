# dovetail-delay

Cells for the timing side of a 3.3 V output buffer on IHP SG13G2, after Chen and Ker (An Output Buffer for 3.3-V Applications in a 0.13-µm 1/2.5-V CMOS Process, Section II.C). A 1.2 V data signal reaches the pad's output stage over two paths: the pull-up path level-shifts it and drives the pull-up PMOS gate (PU) through a 3.3 V taper buffer, and the pull-down path stays at 1.2 V and drives the pull-down NMOS gate (PD) through a matching delay and a 1.2 V taper buffer. The cells make the two gate signals arrive together.

Every row cell is drawn on one 80 um slice, the width of the kit's pad cell, so a whole pre-driver sits directly above its pad. The slice is described in [doc/slice.rst](doc/slice.rst).

## Cells

| Cell | Function | Domain | Width | State |
|---|---|---|---|---|
| dovetail_levelup | Y = A, 0 to VDD in, 0 to VDDIO out | both | 12.0 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_taper_hv | Y = !A, three inverters into the PU load, 0 to VDDIO in and out | 3.3 V | 11.5 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_taper_lv | Y = !A, one inverter into the PD load | 1.2 V | 4.0 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_delay_fixed | Y = A, the matching delay, 0 to VDDIO in, 0 to VDD out | both | 20.5 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_inv_lv | Y = !A, the inverter PCell at its default size | 1.2 V | 2.0 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_inv_hv | Y = !A, the inverter PCell at its default size, 0 to VDDIO in and out | 3.3 V | 2.0 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_tap | ties the substrate and both NWells | both | 2.0 um | layout, schematic, LEF, Liberty, Verilog |
| dovetail_fill | carries rails, track and bands | both | 1.0 um | layout, schematic, LEF, Liberty, Verilog |

dovetail_levelup is the plan's stacked converter: two 3.3 V legs driven by A and its complement pull down a cross-coupled 3.3 V PMOS pair, each PMOS under a series PMOS that weakens the side being pulled down. Its sizing is in [doc/levelup_study.rst](doc/levelup_study.rst). A VDD-missing detector, powered from VDDIO, pulls the converter's output low whenever VDD is gone, so an old high state cannot keep the pad's pull-up on through a loss of VDD (see Supply detectors below). In Liberty the cell is a low-to-high level shifter.

The cell is now 12.0 um wide (181.4 um2), 1.91 times the area of the kit's sg13g2_LevelUp (4.75 by 20.04 um), which has no guard. It was redrawn from 19.0 um (287.3 um2) to 11.0 um (166.3 um2) before the supply detectors, and the tables below are of that 11.0 um cell with its first guard, from the sizing study's runs. The detector that replaced the guard left every device on the signal path as it was. Each leg is folded into four fingers in one Activ with the output NMOS and the hold device, and each series PMOS shares one Activ with its cross-coupled PMOS as a stacked pair. The legs grew from 4.8 to 9.6 um and the xb-side cross PMOS from 0.6 to 1.5 um, so Y falls sooner, while the legs still win the contention at sf_m40C with VDD at 0.9 V. After extraction, into 10 fF with a 50 ps input ramp, the delays are:

| Corner | 19.0 um rise/fall (ps) | 11.0 um rise/fall (ps) | Fall change |
|---|---|---|---|
| typ_27C | 266/517 | 196/355 | -31% |
| typ_m40C | 222/448 | 167/313 | -30% |
| typ_125C | 325/622 | 238/416 | -33% |
| slow_125C | 584/880 | 385/590 | -33% |
| fast_m40C | 154/337 | 123/233 | -31% |
| sf_m40C | 555/485 | 310/332 | -32% |
| fs_125C | 233/649 | 203/433 | -33% |

The 11.0 um figures are from run build/study/levelup/extracted/ and the 19.0 um ones from build/study/levelup/extracted_19um/ on the netlist of commit 346737d, kept in [doc/levelup_19um_extracted.csv](doc/levelup_19um_extracted.csv). In the same bench, with the kit's sg13g2_LevelUp from its own netlist (run build/study/levelup/extracted/):

| Corner | Ours rise/fall (ps) | Kit rise/fall (ps) | Ours energy per cycle (fJ) | Kit energy per cycle (fJ) | Ours VDDIO static (nA) | Kit VDDIO static (nA) |
|---|---|---|---|---|---|---|
| typ_27C | 196/355 | 551/638 | 829 | 797 | 7.75 | 0.00 |
| typ_m40C | 167/313 | 458/533 | 810 | 770 | 0.40 | 0.00 |
| typ_125C | 238/416 | 654/809 | 866 | 833 | 106.17 | 0.27 |
| slow_125C | 385/590 | 1332/1255 | 730 | 734 | 14.45 | 0.09 |
| fast_m40C | 123/233 | 288/416 | 967 | 938 | 25.59 | 0.01 |
| sf_m40C | 310/332 | 1470/1449 | 1166 | 1615 | 45.16 | 0.00 |
| fs_125C | 203/433 | 371/817 | 660 | 574 | 11.04 | 0.29 |

The energy is all that both supplies deliver over one full input cycle, the 109 fJ of the load at 3.3 V included. The static current is the larger of the two input states, and almost all of ours was the first guard's. The detector that replaced it draws more, up to 0.86 uA (see Supply detectors).

Every cell has three supply ports, because the rails and the track run through every cell.

| Supply | Typical | Carried on |
|---|---|---|
| VDD | 1.2 V | Metal1 rail at the top edge |
| VSS | 0 V | Metal1 rail at the bottom edge |
| VDDIO | 3.3 V | Metal3 track at mid-height |

## Pull-up path

dovetail_taper_hv is three 3.3 V inverters (L 0.45 um) into the PU load, the 106.56 um pull-up PMOS of the kit's sg13g2_IOPadOut16mA. Its stages are n/p 0.30/2.40, 2.50/3.60 and 7.50/18.00 um (one, two and eight fingers). The stages that make PU rise on a falling D, the first PMOS and the second NMOS, are wider than in the plan's pre-layout taper (0.72 and 1.5 um), because that taper put our falling-D path at 0.90 of the kit pre-driver's time at fs_125C behind the extracted converter. The sizing is in [doc/taper_study.rst](doc/taper_study.rst). dovetail_taper_lv is one 1.2 V inverter of 2.88/5.76 um (three fingers) for the PD load. The two plain inverters are the inverter PCell at its default sizes, 0.74/1.12 um (1.2 V) and 1.00/2.00 um (3.3 V).

D through dovetail_levelup and dovetail_taper_hv to PU, with the pull-down path on the converter's output as in the pre-driver, every cell as signoff extracts it and lane 0's routed wires between them, against the kit's sg13g2_GateLevelUpInv on the same PU load and the same 50 ps input ramp (`python -m dovetail.study.pu_kit`, run build/study/pu_kit/extracted/):

| Corner | Ours rise/fall (ps) | Kit rise/fall (ps) | Ratio rise/fall |
|---|---|---|---|
| typ_27C | 850/751 | 1104/1205 | 0.769/0.623 |
| typ_m40C | 740/662 | 939/1036 | 0.788/0.639 |
| typ_125C | 1029/892 | 1393/1429 | 0.739/0.624 |
| slow_125C | 1352/1176 | 1921/2318 | 0.704/0.507 |
| fast_m40C | 607/522 | 789/749 | 0.769/0.698 |
| sf_m40C | 876/650 | 1882/1954 | 0.466/0.333 |
| fs_125C | 1050/968 | 1423/1273 | 0.738/0.761 |

The limit is 0.85 on each edge at every corner (rows pu_vs_kit_rise and pu_vs_kit_fall), and every ratio is under it, the worst 0.788 rising (typ_m40C) and 0.761 falling (fs_125C). The matching delay's first inverter on the converter's output added 16 to 65 ps to the pull-up path, and the lane's wires 20 to 82 ps more (0.741 and 0.732 were the worst ratios with ideal wires). signoff cannot take the kit's I/O cells into a bench (it looks for sg13g2_GateLevelUpInv among the kit's cells and finds no schematic for it), so benches/skew.sp holds our path alone and the two rows stay pending with a 'tool:' reason. In their place `make test` runs `python -m dovetail.study.pu_kit --check`, which fails on a ratio above its row's bound. It runs benches/skew.sp and benches/skew_kit.sp with the corner's models and supplies, as signoff puts them in front of a deck. For our path it gives the same delays as signoff's own run of benches/skew.sp (`signoff run signoff/dovetail.toml`, build/signoff/dovetail/spec/skew/), as a test holds. Its kit figures at typ_27C, 1104/1205 ps, are those of the first design review's R1, which a test holds to 1%. The kit's cell runs from its netlist with no wiring capacitance while ours is extracted, which favours the kit.

The PU load takes 268.7 fF of gate charge per volt over the 0 to 3.3 V swing at typ_27C, and 308.0 fF small-signal with the channel on, against 354.7 fF for Cox W (L + 2 lov) from the kit's model card (`python -m dovetail.study.pu_load`, with the comparison in tests/test_pu_load.py).

benches/powerup.sp runs three copies of the pull-up path on supplies of their own. With VDD at 0 V and VDDIO ramped in 100 ns and in 10 us, PU stays at 99.8% of VDDIO or more at every corner once VDDIO is above 1.5 V (row powerup_pu). The brownout of the second review's case 1 (D = 1, VDD lost, VDDIO dips to 1 V and returns) ends with PU at 99.9998% of VDDIO at every corner (row brownout_pu). benches/late_vdd.sp loses VDD with D = 1 while VDDIO waits at 1.0, 1.5, 2.0 or 2.5 V before it ramps up. With the VDD-missing detector PU stays at 99.70% of VDDIO or more from the end of the wait on, at every corner and every wait (row late_vdd_pu, least at typ_27C with the wait at 2.0 V).

## Pull-down path and skew

The pull-down path branches off the converter's output. dovetail_delay_fixed takes it through three 3.3 V inverters (L 0.45 um) that follow the 3.3 V taper edge for edge, into a level-down latch whose two 3.3 V NMOS pull against cross-coupled 1.2 V PMOS on VDD. The latch output Y drives dovetail_taper_lv, which drives PD, the gate of a 40 um thin-oxide pull-down (10 fingers of 4 um, L 0.13 um). dovetail_taper_lv abuts the matching delay with the two pins facing, Y at the delay's right edge and A at the taper's left edge, so the sensitive net stays a short link. The sizes come from a fit on extracted netlists over the seven corners, which is described in [doc/matching_delay_study.rst](doc/matching_delay_study.rst) with its grid, its neighbours and a 1.2 V chain from D fitted the same way.

The skew is t(PU) - t(PD), each from D at VDD/2 to half of its own swing, in benches/skew.sp with every cell as signoff extracts it and lane 0's wires from the routed block between them (see Routed block). The routed column is signoff's own run (`signoff run signoff/dovetail.toml`, build/signoff/dovetail/spec/skew/). The ideal column is the same bench with the wires replaced by shorts, and both columns come from `python -m dovetail.study.lane_skew` (run build/study/lane_skew/extracted/), whose routed runs equal signoff's to the 0.01 ps printed. The ideal column equals signoff's run before the lane wires entered the bench.

| Corner | skew_rise routed (ps) | skew_rise ideal (ps) | skew_fall routed (ps) | skew_fall ideal (ps) |
|---|---|---|---|---|
| typ_27C | +9.9 | +5.8 | -1.9 | -1.7 |
| typ_m40C | +0.5 | -2.8 | -1.3 | -1.2 |
| typ_125C | +26.2 | +20.7 | -1.0 | -0.8 |
| slow_125C | -18.1 | -24.8 | -20.6 | -20.1 |
| fast_m40C | +25.7 | +22.9 | +3.6 | +3.4 |
| sf_m40C | -14.9 | -16.9 | -13.5 | -13.0 |
| fs_125C | +29.9 | +22.7 | +6.5 | +6.3 |

With the wires, skew_rise moves by +2.0 to +7.2 ps (the pull-up comes later) and skew_fall by less than 0.6 ps. Of the lane's 14.1 fF of wire, 5.8 fF is on the converter's output, whose branch to dovetail_taper_hv is the longer one (38.7 against 22.4 ohm past the fork), and 0.04 fF on the sensitive link from the matching delay to dovetail_taper_lv.

Every corner holds the 50 ps limit on both edges (rows skew_rise and skew_fall), and typ_27C holds 15 ps (skew_rise_typ, skew_fall_typ). The 20 ps stretch target is missed on a rising D at three corners and on a falling D at slow_125C, and break-before-make is missed at four corners. Those misses, and everything of the plan that is not built yet, are listed with their values in [signoff/pending](signoff/pending), which is one of the library's results.

Each fF on Y moves skew_rise by -1.6 ps at typ_27C and -2.6 ps at slow_125C (`python -m dovetail.study.delay_checks`, run build/study/delay_checks/sensitivity/), so a routed lane must keep that link short. The cell's Liberty gives the same figure as the load slope of its delay tables.

With VDD up, the latch can only be written through its 3.3 V nodes, so a loss of VDDIO could leave it in an old state. The VDDIO-low detector in the cell holds Y high (PD low) while VDDIO is too low for those nodes to write it, and a small NMOS (XSET) then pulls the other latch node down (see Supply detectors). The cell ties the 3.3 V NWell itself, under the detector's VDDIO gate, because signoff's LVS otherwise names an untied well by the devices it holds. The fit on the study page was run on the 14.5 um cell before the detector, whose power-up device was a 3.3 V PMOS with its gate on VDDIO. The skew above is that of the cell as now drawn.

## Supply detectors

Each pad lane carries its own two detectors, one in the converter and one in the matching delay, so a lane stands alone and no cell gained a port.

| Detector | Cell | Senses | Acts on | Devices |
|---|---|---|---|---|
| VDD-missing | dovetail_levelup | VDD on the gates of a weak feed from VDDIO and of XDET_N | x, through XHOLD, so Y goes low and PU high (pull-up off) | XFEED_1 to XFEED_5 (3.3 V PMOS, 0.3/5.0 um each, in series), XDET_N, XHOLD |
| VDDIO-low | dovetail_delay_fixed | VDDIO on the gate of XSENSE, which passes VDD to node s | Y, through XHOLD_Y, so PD stays low | XSENSE, XSENSE_PD (0.3/5.0 um), two 1.2 V inverters to ok, XHOLD_Y (1.2 V PMOS, 1.0 um) |

The VDD-missing detector must work on VDD alone at any VDDIO from 1.0 to 3.6 V. A plain VDDIO - VDD detector cannot, because that difference already spans 1.68 to 2.52 V in normal operation. XDET_N holds node miss low while VDD is up. The feed's gates sit on VDD, so with VDD up it passes only the current that XDET_N sinks, and once VDD is gone it raises miss even at a VDDIO of 1.0 V. XHOLD then pulls x low, the cross-coupled pair flips and Y goes low. The feed's current is the detector's whole cost in static current. It sets the length of the feed, which we chose with a short study on the extracted converter (`python -m dovetail.study.detectors`, run build/study/detectors/):

| Feed, five devices of 0.3 um by | 2 um | 3 um | 4 um | 5 um | 7 um |
|---|---|---|---|---|---|
| highest current from VDDIO, uA (sf_m40C) | 2.24 | 1.47 | 1.09 | 0.86 | 0.61 |
| lowest PU after VDD is lost at a 1.0 V VDDIO, % | 100.0 | 100.0 | 100.0 | 100.0 | 99.9 |

Every length holds PU high after VDD is lost, so the current alone decides. For the 5 um feed the study's 0.864 uA at sf_m40C, the converter alone at a DC operating point, equals the 0.8643 uA that signoff's run of benches/static.sp gives for the whole lane. With a detector in each lane, 5 um is the shortest feed under 1 uA per lane. One detector shared by the four pad lanes would have met that with 2 um and a quarter of the gate area, but it needs a row cell of its own and a new input on every converter, with its views and the routing across the block. We kept the detector in each converter. The feed is drawn as five Activ strips stacked up the 3.3 V PMOS band under one gate, so the converter grew only from 11.0 to 11.5 um, and to 12.0 um so that a pad lane's cells take an even number of sites (181.4 um2, 15.1 um2 more than the 11.0 um cell).

The VDDIO-low detector sits in the VDD domain and draws nothing from VDDIO. XSENSE, a 3.3 V NMOS with its drain on VDD and its gate on VDDIO, pulls s up to VDD only once VDDIO is about VDD/2 plus a threshold above it, and the long XSENSE_PD pulls s down otherwise. Two 1.2 V inverters turn s into ok, which is low while VDDIO is low, and XHOLD_Y then holds Y at VDD against a 3.3 V latch NMOS that can only see VDDIO on its gate. A lane draws 0.64 to 2.51 uA from VDD, most of it through that pull-down (signoff's run of benches/static.sp, build/signoff/dovetail/spec/static/). The matching delay grew from 14.5 to 20.5 um (310.0 um2), 20.0 um for the detector and one more site so that its count of sites is odd.

The trip levels, each found by a transient with the supply falling over 200 us and checked against a DC sweep of the same supply (`make detectors`, which fails on a pair more than 5% apart):

| Corner | VDD missing below, V, at a VDDIO of 1.0 / 1.5 / 2.5 V / its own | VDDIO low below, V |
|---|---|---|
| typ_27C | 0.377 / 0.505 / 0.588 / 0.619 (transient 0.6194, DC 0.6195) | 1.402 (transient 1.4018, DC 1.4021) |
| typ_m40C | 0.396 / 0.555 / 0.632 / 0.658 | 1.430 |
| typ_125C | 0.316 / 0.414 / 0.501 / 0.540 | 1.350 |
| slow_125C | 0.352 / 0.468 / 0.564 / 0.591 | 1.327 |
| fast_m40C | 0.379 / 0.502 / 0.567 / 0.598 | 1.444 |
| sf_m40C | 0.427 / 0.590 / 0.669 / 0.702 | 1.416 |
| fs_125C | 0.281 / 0.378 / 0.463 / 0.489 | 1.357 |

At each corner's own VDDIO the VDD-missing detector acts below 0.49 to 0.70 V, about half of the lowest VDD of 1.08 V. At a VDDIO of 1.0 V its feed is weaker and it acts only below 0.28 to 0.43 V, which falls short of that and stands on the pending list. A weaker XDET_N raised the low-VDDIO figures but put the trip at 0.93 V at sf_m40C, too near VDD. The VDDIO-low detector acts below 1.33 to 1.44 V, above the 1.09 V at which the 3.3 V stages first write the latch.

What the detectors do in the sequences that failed before, in signoff's runs of the extracted cells (`signoff run signoff/dovetail.toml`, build/signoff/dovetail/spec/):

| Row | Sweep | Result | Limit |
|---|---|---|---|
| late_vdd_pu | VDDIO waits at 1.0, 1.5, 2.0, 2.5 V | PU at 99.70% of VDDIO or more | at least 90% |
| vddio_dip_overlap | VDDIO dips to 0.0, 0.4, 0.8, 1.2, 1.6 V | 0 ns at every corner and dip, except 1.14 ns at slow_125C with a 1.6 V dip | at most 10 ns |
| static_vddio_d0, static_vddio_d1 | D at 0 and at 1, both supplies up | 0.163 uA (fs_125C) to 0.864 uA (sf_m40C) from VDDIO per lane | at most 1 uA |

The overlap rows measure how long the pull-up is on (PU below 90% of VDDIO) while the pull-down still is (PD above 10% of VDD), in benches/vddio_dip.sp with the whole pre-driver into the plan's stand-in output stage. As first written they took the highest PD while PU was below 90%, which counted every rising D. On the cells before the detectors (tests/cases/detectors/before), a stale latch at a 0.8 V dip reads 2808 ns at typ_27C and an ordinary edge at a 1.6 V dip reads 0 ns, and tests/test_overlap_row.py holds the row to both. The stale figure moves by 3% when the step limit is halved from 10 to 5 ns. An ordinary edge at a 1.6 V dip does not hold that well: it reads 0 or 0.6 to 1.1 ns depending on the step, far below the limit either way, and stands on the pending list.

Taking the two hold devices out of the extracted netlists moves the skew by at most 2.1 ps (slow_125C, rising D), under the 3 ps the detectors may cost. `make detectors` runs this too and fails on a cost past 3 ps (run build/study/detector_skew/):

| Corner | skew_rise with / without (ps) | skew_fall with / without (ps) |
|---|---|---|
| typ_27C | 5.82 / 7.03 | -1.75 / -1.39 |
| typ_m40C | -2.76 / -1.60 | -1.24 / -0.95 |
| typ_125C | 20.66 / 21.91 | -0.82 / -0.38 |
| slow_125C | -24.75 / -22.63 | -20.05 / -19.48 |
| fast_m40C | 22.86 / 23.55 | 3.43 / 3.67 |
| sf_m40C | -16.88 / -15.53 | -12.96 / -12.71 |
| fs_125C | 22.66 / 23.83 | 6.29 / 6.79 |

The wiring that the detectors added stays in both runs, and the "with" figures equal signoff's own run to the printed digits. Set beside the signoff run before the detectors, skew_rise moved by -0.2 to -0.8 ps (most at slow_125C) and skew_fall by at most 0.3 ps.

## Routed block

flow/ places and routes dovetail_block, four pad lanes and an observation lane in one row of dovetail_site, 360 by 45.36 um with a routing margin of one row height above and below the row. Each pad lane is one 80 um slice over its pad. The pad's width and the span of its c2p pin (38.145 to 41.855 um) are read from the kit's I/O LEF. D enters on the top edge, and PU and PD leave on the bottom edge, which faces the pads, right above c2p. The observation lane, 40 um wide, takes OBSERVE_IN through dovetail_inv_lv and a converter into dovetail_inv_hv and out at OBSERVE_OUT, so both plain inverters have a real place. Every row cell has at least one instance.

The cells of a pad lane sit at fixed sites, the same in every lane (x in um from the lane's left edge):

| Instance | Cell | x | Orientation |
|---|---|---|---|
| tap_left | dovetail_tap | 0.0 | N |
| levelup | dovetail_levelup | 2.0 | mirrored, so Y faces the matching delay |
| tap_middle | dovetail_tap | 14.0 | N |
| delay | dovetail_delay_fixed | 16.0 | N |
| taper_lv | dovetail_taper_lv | 36.5 | N, abutting the delay with Y and A facing |
| taper_hv | dovetail_taper_hv | 40.5 | mirrored, so Y sits next to the 1.2 V taper's Y |
| tap_right | dovetail_tap | 52.0 | N |

The pins are D at 13.75 um, PD at 40.25 um and PU at 40.75 um. The lane's cells abut from 0 to 54 um, and dovetail_fill covers 54 to 80 um, so the wells and rails run unbroken along the row. dovetail_taper_hv and dovetail_delay_fixed have an odd number of sites, so a lane's cells take an even number and every gap is a whole number of two-site fill cells. The widened converter and matching delay pushed the lane's left part against the window's edge, because the two tapers stay over c2p.

The supply grid has four layers. VDD and VSS are on Metal1 followpins over the cells' rails, and VDDIO is on a Metal3 stripe over the cells' track. Each pad lane has 2 um Metal4 straps for VDD, VSS and VDDIO at 60 to 70 um, over fill alone, because pdngen drops its Metal1 to Metal4 via stacks on the rails without looking at the cells' own Metal2 and Metal3. Metal5 stripes for all three nets run the length of the block and are its supply pins. Signals are routed on Metal2 to Metal4 with the detailed router's seed at 7 and one thread, and two runs wrote the same DEF. KLayout streams the GDS with every cell's own layout in place of its LEF abstract (flow/stream.py).

The detailed router takes each lane its own way: in one run the converter's output came out at 4.07 to 5.79 fF across the four lanes, because only lane 0's Metal3 run passed next to the VDDIO stripe. So `make block` copies lane 0's wires into the other three lanes (`python -m dovetail.lanes step`, which shifts each lane-0 net's route by the lane pitch onto the net of the same name and pins), and OpenROAD reads the result back for the database, the Verilog and the extraction (flow/stepped.tcl). The routed DEF is build/block/routed.def and the stepped one build/block/dovetail_block.def.

`make block lanes` gave 157 instances (124 of them fill), 516 um of signal wire (346 um on Metal2 and 170 um on Metal3) and 14 vias, with no router violation (build/block/openroad.log). In each lane the matching delay's output reaches the 1.2 V taper over a 0.5 um Metal2 jog, and the converter's output runs 49.7 um on Metal2 and Metal3 to both paths (read from the DEF). signoff's routed check passes on the stepped block (`signoff run signoff/dovetail.toml`, build/signoff/dovetail/): every row cell is used as now drawn, the kit's DRC finds no violation, and LVS matches (210 devices in netgen's report).

`make lanes` runs our own check of the routed DEF (`python -m dovetail.lanes check`). Every instance named laneN/ must lie inside the Nth 80 um window, PU[N] and PD[N] inside that window's c2p span, and D[N] inside the window. It prints each lane's least margin to the window's edges, 0.0 um on the left and 26.0 um on the right in every lane now.

### Lane wires

OpenROAD extracts the block's wires with the kit's OpenRCX rules (`extract_parasitics`, in flow/stepped.tcl) into build/block/dovetail_block.spef. `python -m dovetail.lanewires spice` turns lane 0's five nets into build/lane/lane_wires.sp, one subcircuit per net whose ports are the net's pins, and benches/skew.sp includes it between the cells. A bench run without that file fails. Coupling to other nets is grounded at its full value, as a delay calculation without crosstalk takes it. The largest coupling is 1.27 fF between the PU and PD wires, which run side by side to the pad.

| Net | Pins | Wire (um) | C (fF) | R (ohm) |
|---|---|---|---|---|
| D[0] | block pin, dovetail_levelup A | 26.5 on Metal2 | 2.27 | 11.6 |
| lane0/shifted | dovetail_levelup Y, dovetail_delay_fixed A, dovetail_taper_hv A | 9.8 on Metal2, 39.8 on Metal3 | 5.79 | 21.5 to the fork, 22.4 and 38.7 past it |
| lane0/matched | dovetail_delay_fixed Y, dovetail_taper_lv A | 0.5 on Metal2 | 0.04 | 0.2 |
| PU[0] | dovetail_taper_hv Y, block pin | 19.3 on Metal2 | 2.98 | 8.5 |
| PD[0] | dovetail_taper_lv Y, block pin | 19.3 on Metal2 | 2.98 | 8.5 |

`make wires` checks the extraction two ways (`python -m dovetail.lanewires check`):

- Each lane net's total capacitance must agree between the four lanes within 5% (greatest over least), so that lane 0 stands for all. After stepping, the widest spread is 0.32% on the converter's output. Without the step the same check fails at 42.2%, which the fault lanes_not_stepped plants.
- D[0], one straight Metal2 run, is held to a formula in its length from the DEF and the kit's own figures: 18.18 aF/um2 of area and 34.80 aF/um of edge capacitance to substrate (the kit's Magic extraction rules, nominal variant) and 0.088 ohm/square at 0.20 um (the kit's layer stack). The formula gives 1.95 fF and 11.64 ohm, and OpenRCX gives 2.27 fF (+16.3%) and 11.64 ohm. The check fails past 30% on capacitance and 10% on resistance, so a factor of 2 or a unit slip cannot pass.

OpenRCX works from the block's database, in which a cell is its LEF abstract (pins and obstructions) and not its drawn metal, so the coupling of a wire that crosses a cell to that cell's own shapes is at best approximated. The converter's output crosses the matching delay and both tapers on Metal3 for about 39 um. If all of that ran over the cells' Metal2, the kit's Magic rules would give it 112 aF/um in place of 65 aF/um to substrate, about 1.8 fF more. The D wire crosses 11.5 um of the converter on Metal2 and is driven by the bench's source, and the sensitive link is a 0.5 um jog at the abutment. The lane-skew study runs the bench a third time with 1.8 fF more on the converter's output. That moves skew_rise by +1.0 to +2.7 ps (slow_125C) and skew_fall by less than 0.3 ps, so the worst corner would read +32.4 ps (fs_125C) and typ_27C +11.6 ps. The converter's output is thus not as neutral as the design review's pre-layout runs found (8 fF moved the skew by 2 ps or less, R12): on the extracted cells each fF there moves skew_rise by 0.6 to 1.5 ps. At that slope its 5.8 fF of wire would give 3.4 to 8.7 ps, a little more than the 2.0 to 7.2 ps that the whole of the lane's wiring adds.

## Building

On a fresh machine:

    make            # every cell and view into build/
    make block      # the routed block into build/block/
    make wires      # lane 0's extracted wires for the skew bench, and the lanes compared
    make test       # what CI runs: pytest, the kit-ratio check, the lane and wire checks, the detector checks, then the whole sign-off

`make` makes its own Python 3.11 venv in `.venv` from the pinned `requirements.txt`. `make update` copies the rebuilt LEF, Liberty and Verilog over the committed ones.

The project needs these tools on the machine: Python 3.11, ngspice 45 with the kit's OSDI models, Magic and Netgen (used by signoff), KLayout, OpenROAD, OpenSTA (`sta`), Yosys, and `signoff`, the sign-off command. The kit is IHP SG13G2 under `$PDK_ROOT`.

## Sign-off

`signoff run signoff/dovetail.toml` judges what the build made: DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty and its arcs against fresh ngspice runs, the spec rows, rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The spec rows and corners come from `signoff/dovetail.limits.toml`, a locked copy of the specification that the project never edits.

Besides the locked rows, `signoff/dovetail.toml` holds rows of the project's own:

| Row | Bench | Holds |
|---|---|---|
| brownout_y, brownout_y_before | benches/levelup_brownout.sp | VDD is lost while Y of dovetail_levelup is high, and VDDIO dips to 1 V and comes back: Y must then stay at most 10% of VDDIO |
| brownout_pu, brownout_pu_before | benches/powerup.sp | the same case seen at PU through dovetail_taper_hv: PU must end at least 90% of VDDIO |
| late_vdd_pu, late_vdd_pu_before | benches/late_vdd.sp | VDD is lost with D = 1 while VDDIO waits at 1.0, 1.5, 2.0 or 2.5 V, then VDDIO ramps up: PU must stay at least 90% of VDDIO, and each case must start with the pull-up on |
| vddio_dip_overlap, vddio_dip_pd_before | benches/vddio_dip.sp | with VDD up and D = 0, VDDIO dips to 0.0, 0.4, 0.8, 1.2 or 1.6 V, D rises and VDDIO returns, into the stand-in output stage: the pull-up may be on while the pull-down still is for at most 10 ns, and each case must start with PD high |
| vddio_return_overlap, vddio_return_pu_after, vddio_return_pd_after | benches/vddio_dip.sp | the same with VDDIO lost to 0 V, and the run must end with PU and PD low |
| static_vddio_d0, static_vddio_d1 | benches/static.sp | one lane's current from VDDIO with both supplies up and D at 0 or at 1: at most 1 uA |

The planted faults live in `tests/faults` as patches that signoff applies to a copy of the project.

| Fault | Change | Caught by |
|---|---|---|
| levelup_leg_open | one leg's drain left off its cross-coupled node, in layout only | lvs |
| levelup_leg_open_schematic | the same leg opened in layout and schematic alike | logic |
| levelup_guard_open | the VDD-missing detector's hold device opened in layout and schematic alike | spec:brownout_y |
| delay_fixed_short | the matching delay's first 3.3 V stage dropped and the latch's other output taken, so Y = A still holds, in layout and schematic alike | spec:skew_rise_typ |
| lane_cell_outside | the last pad lane's right tap placed at 79.0 um in flow/block.tcl, 1.0 um into the observation lane's window, with the placement still legal | make lanes |
| lanes_not_stepped | the step that copies lane 0's wires into the other lanes returns the routed DEF unchanged | make wires |
| vdd_missing_detector_stuck | the VDD-missing detector's output held inactive: the hold device's gate on VSS, in layout and schematic alike | spec:late_vdd_pu |
| vddio_low_detector_stuck | the VDDIO-low detector's output held inactive: the hold device's gate on yb in place of ok, in layout and schematic alike | spec:vddio_dip_overlap |

## Layout generation and its fallbacks

The cells are generated in Python with klayout.db, in the kit's layer numbers, by `dovetail/pcells` and `dovetail/cells`. The primitive PCells (`stacked_pair`, `inverter`, `tap`) are registered as the KLayout library `dovetail`, so they can be placed in KLayout as well.

PDKMaster and c4m-pdk-ihpsg13g2 serve as the second source of the kit's rules: `tests/test_pdkmaster.py` holds the values in `dovetail/pcells/rules.py` and the PCells' least sizes to PDKMaster's technology. They do not serve for drawing these cells, and neither does c4m-flexcell, so every part falls back to klayout.db:

| Part | Why klayout.db draws it |
|---|---|
| every row cell | c4m-flexcell's canvases for SG13G2 are 5.31 um (1.2 V) and 5.53 um (3.3 V) tall and hold one oxide flavour each, while our slice is 15.12 um with thin and thick devices in one row |
| inverter and tap PCells | they are drawn on the slice's bands, with the same helpers as the row cells |
| stacked_pair PCell | a mixed pair puts one gate under ThickGateOx and one outside it in a single Activ, which no c4m canvas draws |
| stacked pairs inside dovetail_levelup | the stacked_pair PCell is a cell of its own with a body tie and wells around it, so the converter draws the same structure on the slice's 3.3 V PMOS band instead: one Activ, the middle node uncontacted, the Activ stepped where the two widths differ |

klayout-pex is not installed yet. It comes with the skew study, which extracts the cells a second way and compares the two extractions.

The rule values the generators use are in `dovetail/pcells/rules.py`, each named by its rule in the kit's layout rules.

## Layout of the repository

| Path | Holds |
|---|---|
| dovetail/ | the Python package: slice, PCells, cell generators, view writers, characteriser, studies, the ngspice runner that the last two share (spice.py), the routed block's DEF reader, lane check and lane stepping (defread.py, lanes.py), and the lane wires from the block's SPEF (lanewires.py) |
| cells/ | schematics, one SPICE file per cell, written as source; the layout reads its device sizes from them |
| lef/, lib/, verilog/ | committed views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases for inputs we write, tests/faults for the planted faults |
| benches/ | ngspice decks for signoff's spec rows, and benches/skew_kit.sp for the kit's pre-driver |
| flow/ | the routed block: its structural Verilog, the OpenROAD Tcl (place and route, then the stepped block read back and extracted) and the KLayout stream-out |
| doc/ | slice, converter and taper sizing studies, the matching delay study, design review |
