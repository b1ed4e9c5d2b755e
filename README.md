# dovetail-delay

Cells for the timing side of a 3.3 V output buffer on IHP SG13G2, after Chen and Ker (An Output Buffer for 3.3-V Applications in a 0.13-µm 1/2.5-V CMOS Process, Section II.C). A 1.2 V data signal reaches the pad's output stage over two paths. The pull-up path level-shifts it and drives the pull-up PMOS gate (PU) through a 3.3 V taper buffer. The pull-down path branches off the converter's output, steps back down to 1.2 V in a matching delay and drives the pull-down NMOS gate (PD) through a 1.2 V taper stage. The cells make the two gate signals arrive together.

    D ── dovetail_levelup ──┬── dovetail_taper_hv ─────────────────────────── PU   (0 to VDDIO)
                            └── dovetail_delay_fixed ── dovetail_taper_lv ─── PD   (0 to VDD)

Every row cell is drawn on one 80 um slice, the width of the kit's pad cell, so a whole pre-driver sits directly above its pad ([doc/slice.rst](doc/slice.rst)).

## Cells

| Cell | Function | Domain | Width | Area |
|---|---|---|---|---|
| dovetail_levelup | Y = A, 0 to VDD in, 0 to VDDIO out | both | 12.0 um | 181.4 um2 |
| dovetail_taper_hv | Y = !A, three inverters into the PU load, 0 to VDDIO in and out | 3.3 V | 11.5 um | 173.9 um2 |
| dovetail_taper_lv | Y = !A, one inverter into the PD load | 1.2 V | 4.0 um | 60.5 um2 |
| dovetail_delay_fixed | Y = A, the matching delay, 0 to VDDIO in, 0 to VDD out | both | 21.5 um | 325.1 um2 |
| dovetail_inv_lv | Y = !A, the inverter PCell at its default size | 1.2 V | 2.0 um | 30.2 um2 |
| dovetail_inv_hv | Y = !A, the inverter PCell at its default size, 0 to VDDIO in and out | 3.3 V | 2.0 um | 30.2 um2 |
| dovetail_tap | ties the substrate and both NWells | both | 2.0 um | 30.2 um2 |
| dovetail_fill | carries rails, track and bands | both | 1.0 um | 15.1 um2 |

The areas are signoff's. Every cell has layout, schematic, LEF, Liberty at the seven corners and a Verilog model. The logic cells have one input A and one output Y, both on Metal2, and every cell has the three supply ports, because the rails and the track run through every cell:

| Supply | Typical | Carried on |
|---|---|---|
| VDD | 1.2 V | Metal1 rail at the top edge |
| VSS | 0 V | Metal1 rail at the bottom edge |
| VDDIO | 3.3 V | Metal3 track at mid-height |

Two supply detectors keep the output stage off: one in dovetail_levelup while VDD is missing, one in dovetail_delay_fixed while VDDIO is too low to write its latch ([doc/supply_detectors.rst](doc/supply_detectors.rst)).

## Converter

dovetail_levelup is a cross-coupled 3.3 V converter; its design and sizing are in [doc/levelup_study.rst](doc/levelup_study.rst). In Liberty it is a low-to-high level shifter. It takes 1.91 times the area of the kit's sg13g2_LevelUp (4.75 by 20.04 um), which has no detector. Into 10 fF with a 50 ps input ramp, after extraction, against the kit's cell from its own netlist (`python -m dovetail.study.levelup_kit`, run build/study/levelup/extracted/):

| Corner | Ours rise/fall (ps) | Kit rise/fall (ps) | Ours energy per cycle (fJ) | Kit energy per cycle (fJ) | Ours VDDIO static (nA) | Kit VDDIO static (nA) |
|---|---|---|---|---|---|---|
| typ_27C | 196/354 | 551/638 | 878 | 797 | 406 | 0.00 |
| typ_m40C | 167/312 | 458/533 | 874 | 770 | 508 | 0.00 |
| typ_125C | 238/415 | 654/809 | 890 | 833 | 315 | 0.27 |
| slow_125C | 385/588 | 1332/1255 | 752 | 734 | 221 | 0.09 |
| fast_m40C | 123/233 | 288/416 | 1061 | 938 | 705 | 0.01 |
| sf_m40C | 310/332 | 1470/1449 | 1280 | 1615 | 864 | 0.00 |
| fs_125C | 203/432 | 371/817 | 675 | 574 | 162 | 0.29 |

The energy is what both supplies deliver over one input cycle, the load's 109 fJ at 3.3 V included. The static current is the larger of the two input states, and almost all of ours is the VDD-missing detector's feed.

## Pull-up path

dovetail_taper_hv is three 3.3 V inverters into PU, the gate of the 106.56 um pull-up PMOS of the kit's sg13g2_IOPadOut16mA, whose drain drives a 10 pF pad. Its sizing is in [doc/taper_study.rst](doc/taper_study.rst). D through dovetail_levelup and dovetail_taper_hv to PU, on the extracted cells with lane 0's routed wires, takes this fraction of the time of the kit's sg13g2_GateLevelUpInv on the same pull-up and pad, with the kit's own 3.3 V pull-down on its ngate (`python -m dovetail.study.pu_kit`, run build/study/pu_kit/extracted/). The last column is the crowbar charge on a falling D, read at the output devices' sources:

| Corner | Ours rise/fall (ps) | Kit rise/fall (ps) | Ratio rise/fall | Crowbar ours/kit, falling D (pC) |
|---|---|---|---|---|
| typ_27C | 823/746 | 1037/1283 | 0.793/0.582 | 0.005/1.15 |
| typ_m40C | 717/658 | 881/1106 | 0.813/0.595 | 0.011/1.21 |
| typ_125C | 995/886 | 1308/1517 | 0.761/0.584 | 0.000/1.12 |
| slow_125C | 1313/1168 | 1831/2422 | 0.717/0.482 | 0.000/0.91 |
| fast_m40C | 586/519 | 732/808 | 0.801/0.642 | 0.073/1.44 |
| sf_m40C | 852/646 | 1816/2009 | 0.469/0.321 | 0.017/1.24 |
| fs_125C | 1015/962 | 1342/1380 | 0.756/0.697 | 0.000/1.07 |

The limit is 0.85 on each edge at every corner (rows pu_vs_kit_rise and pu_vs_kit_fall, pending with a 'tool:' reason, since signoff cannot take the kit's I/O cells into a bench; `make test` runs `python -m dovetail.study.pu_kit --check` in their place). The kit's cell runs from its netlist with no wiring, which favours the kit. Its pull-down turns on while its pull-up is still on, so on a falling D it passes 0.9 to 1.4 pC through both devices against at most 0.073 pC for ours.

With VDD missing, PU holds at least 99.81% of VDDIO while VDDIO ramps in 100 ns or 10 us (row powerup_pu), ends at 100.0% after VDDIO dips to 1 V (brownout_pu), and holds 99.70% while VDDIO waits at 1.0 to 2.5 V (late_vdd_pu), in signoff's runs (build/signoff/dovetail/spec/).

## Pull-down path and skew

dovetail_delay_fixed follows the 3.3 V taper edge for edge and steps the converter's output back down to 1.2 V in a latch, and dovetail_taper_lv drives PD from it. The two cells abut with their pins facing, so the sensitive link stays 0.5 um long. The sizes come from a fit on extracted netlists over the seven corners and the supply box ([doc/matching_delay_study.rst](doc/matching_delay_study.rst)).

PU and PD drive a stand-in output stage in benches/skew.sp: the kit's 16 mA pull-up onto a 10 pF pad, and a 40 um thin-oxide pull-down under a 960 um 3.3 V cascode gated on VDD ([doc/output_stage.rst](doc/output_stage.rst)). The skew is t(PU) - t(PD), each from D at VDD/2 to half of its own swing, with every cell as signoff extracts it and lane 0's routed wires between them. The figures are for an edge of D that finds the pad settled at a rail. At a 133 MHz output (3.75 ns bits) into 10 pF the 16 mA stage does not settle the pad within a bit at slow_125C and sf_m40C. There skew_fall fails the 50 ps limit at slow_125C with D from a kit buffer, and the crowbar on a rising D fails 0.10 pC at both corners. The crowbar is the charge through both output devices at once, read at their sources, and the box columns hold VDD at 1.08 and 1.32 V and VDDIO at 3.0 and 3.6 V at each corner. All are signoff's run (`signoff run signoff/dovetail.toml`, build/signoff/dovetail/spec/skew/).

| Corner | skew_rise (ps) | skew_fall (ps) | skew_rise over the box (ps) | skew_fall over the box (ps) | Crowbar rise/fall (pC) |
|---|---|---|---|---|---|
| typ_27C | +0.44 | -8.69 | -21.1 to +18.6 | -23.6 to +0.8 | 0.0010/0.0053 |
| typ_m40C | -5.88 | -8.00 | -30.2 to +11.6 | -23.7 to +2.6 | 0.0011/0.0109 |
| typ_125C | +10.49 | -7.78 | -11.3 to +29.7 | -19.9 to -1.6 | 0.0007/0.0000 |
| slow_125C | -30.59 | -32.77 | -33.2 to +18.5 | -32.8 to -3.8 | 0.0002/0.0000 |
| fast_m40C | +16.28 | -1.87 | -12.8 to +19.0 | -16.0 to +2.8 | 0.0042/0.0728 |
| sf_m40C | -9.09 | -23.65 | -9.8 to +33.3 | -23.7 to -3.4 | 0.0006/0.0167 |
| fs_125C | +5.53 | +2.04 | -32.9 to +5.5 | -21.2 to +2.0 | 0.0012/0.0001 |

Every corner and box point holds the 50 ps limit on both edges (rows skew_rise, skew_fall, skew_rise_box, skew_fall_box), typ_27C holds 15 ps (skew_rise_typ, skew_fall_typ), and the crowbar stays under 0.10 pC (crowbar_rise, crowbar_fall). Over 30 mismatch samples at typ_27C skew_rise runs from -9.1 to +10.7 ps and skew_fall from -12.8 to -2.8 ps (skew_rise_mc, skew_fall_mc). The 20 ps stretch target is missed at slow_125C and sf_m40C, break-before-make at four corners, and the 0.02 pC crowbar stretch at fast_m40C on a falling D. Those misses and every part not built yet are listed with their values in [signoff/pending](signoff/pending).

On the same bench the kit's pre-driver skews +122 to +223 ps on a rising D and +406 to +810 ps on a falling one, and a pull-down path of the kit's delay gates tuned at typ_27C spans 296 and 451 ps over the corners against our 47 and 35. Every skew row also holds on the netlists that KLayout-PEX extracts ([doc/skew_study.rst](doc/skew_study.rst), run build/study/skew/).

Each fF on the matching delay's output moves skew_rise by -0.88 ps at typ_27C and -1.48 ps at slow_125C (`python -m dovetail.study.delay_checks`, run build/study/delay_checks/sensitivity/), so a routed lane must keep that link short.

With every process and temperature crossed with VDD from 1.08 to 1.32 V and VDDIO from 3.0 to 3.6 V (135 points), skew_rise runs from -50.2 to +54.3 ps and skew_fall from -34.5 to +7.0 ps. Three points pass 50 ps, all on a rising D: -50.2 ps at ss, -40 C, 1.08/3.0 V, and +54.3 and +50.4 ps at sf, 125 C, VDD 1.32 V with VDDIO at 3.0 and 3.3 V ([doc/supply_sweep.rst](doc/supply_sweep.rst), run build/study/supply_sweep/).

OpenSTA on our Liberty and the block's SPEF lands within 8.4 ps of benches/skew.sp on skew_rise and 7.8 to 26.4 ps from it on skew_fall, so the skew is signed off at transistor level ([doc/sta_gap.rst](doc/sta_gap.rst), run build/study/sta_gap/).

## Routed block

flow/ places and routes dovetail_block with OpenROAD: four 80 um pad lanes and a 40 um observation lane in one row, 360 by 45.36 um, with every row cell used. Each pad lane's cells sit at fixed sites with PU and PD over the pad's c2p pin, and lane 0's wires are copied into the other lanes so that all four carry the same. signoff's routed check passes on the streamed block: the kit's DRC finds no violation and LVS matches its 210 devices. Every signal pin in our LEFs carries its antenna figures, and OpenROAD's check_antennas passes on the block ([doc/routed_block.rst](doc/routed_block.rst)).

## Layout generation

The cells are generated in Python by `dovetail/pcells` and `dovetail/cells`. Every transistor, contact and tie is drawn by PDKMaster's layouter in c4m-pdk-ihpsg13g2's technology, and our klayout.db code draws the slice, the wiring and pins, and the Activ bridge and oxide of a mixed stacked pair, which PDKMaster cannot draw cleanly ([doc/pcells.rst](doc/pcells.rst), with `make fallbacks`).

## PCells in KLayout

The primitive PCells form the KLayout library `dovetail`, loaded into the application by:

    make klayout-venv        # once: the pinned packages for the application's own Python
    make klayout             # KLayout in edit mode with the library loaded
    tools/klayout.sh -e X.gds  # the same, opening a layout

| PCell | Parameters | Least values (lv / hv) |
|---|---|---|
| inverter | flavour, wn, wp, l, fingers | wn = wp = 0.30 um, l = 0.13 / 0.45 um, 1 finger |
| stacked_pair | flavour1, flavour2, type, w1, w2, l1, l2, fingers, middle_contact | w = 0.30 um, l = 0.13 / 0.45 um, 1 pair |
| tap | substrate, lv_nwell, hv_nwell, width | width 2.0 um, one band |

Changing a flavour moves l up to that flavour's least length and wn and wp into its bands. The largest sizes are in [doc/pcells.rst](doc/pcells.rst).

## Building and testing

On a fresh machine:

    make            # every cell and view into build/
    make block      # the routed block into build/block/
    make wires      # lane 0's extracted wires for the skew bench, and the lanes compared
    make test       # what CI runs: pytest, the studies' checks, the lane, wire and detector checks, the whole sign-off, then the supply sweep and STA studies
    make fallbacks  # PDKMaster's drawing of each klayout.db part, with the kit's DRC on it

The venvs come from the pinned requirements: `.venv` (Python 3.11) for the build, `.venv-kpex` (3.12) for KLayout-PEX and `.venv-klayout` for the KLayout application's own Python. `make update` copies the rebuilt LEF, Liberty and Verilog over the committed ones.

The project needs these tools on the machine: Python 3.11, 3.12 and the version that KLayout embeds (3.13), each on PATH or under pyenv's root (`tools/find_python.sh`), ngspice 45 with the kit's OSDI models, Magic and Netgen (used by signoff), KLayout, OpenROAD, OpenSTA (`sta`), Yosys, and `signoff`, the sign-off command. The kit is IHP SG13G2 under `$PDK_ROOT`.

## Sign-off

`signoff run signoff/dovetail.toml` judges what the build made: DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty and its arcs against fresh ngspice runs, the spec rows, rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The spec rows and corners come from `signoff/dovetail.limits.toml`, a locked copy of the specification that the project never edits. The project's own rows and the planted faults are listed in [doc/signoff.rst](doc/signoff.rst).

## Layout of the repository

| Path | Holds |
|---|---|
| dovetail/ | the Python package: slice, PCells (pcells/), cell generators (cells/), view writers (views/), characteriser (characterise/), studies (study/), the routed block's lanes (block/) and the ngspice runner |
| cells/ | schematics, one SPICE file per cell, written as source; the layout reads its device sizes from them |
| lef/, lib/, verilog/ | committed views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases for inputs we write, tests/faults for the planted faults |
| benches/ | ngspice decks for signoff's spec rows, and benches/skew_kit.sp for the kit's pre-driver |
| tools/ | find_python.sh (a Python of a given version for a venv) and klayout.sh (KLayout with the PCell library) |
| flow/ | the routed block: its structural Verilog, the OpenROAD Tcl (place and route, then the stepped block read back and extracted) and the KLayout stream-out |
| doc/ | slice, layout generation and PCells, supply detectors, routed block, sign-off rows and faults, converter and taper sizing studies, the matching delay, skew, supply sweep and STA studies, design review |
