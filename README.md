# dovetail-delay

Cells for the timing side of a 3.3 V output buffer on IHP SG13G2, after Chen and Ker (An Output Buffer for 3.3-V Applications in a 0.13-µm 1/2.5-V CMOS Process, Section II.C). A 1.2 V data signal reaches the pad's output stage over two paths. The pull-up path level-shifts it and drives the pull-up PMOS gate (PU) through a 3.3 V taper buffer. The pull-down path branches off the converter's output, steps back down to 1.2 V in a matching delay and drives the pull-down NMOS gate (PD) through a 1.2 V taper stage. The cells make the two gate signals arrive together.

    D ── dovetail_levelup ──┬── dovetail_taper_hv ─────────────────────────── PU   (0 to VDDIO)
                            └── dovetail_delay_fixed ── dovetail_taper_lv ─── PD   (0 to VDD)

Every row cell is drawn on one 80 um slice, the width of the kit's pad cell, so a whole pre-driver sits directly above its pad. The slice is described in [doc/slice.rst](doc/slice.rst).

## Cells

| Cell | Function | Domain | Width | Area |
|---|---|---|---|---|
| dovetail_levelup | Y = A, 0 to VDD in, 0 to VDDIO out | both | 12.0 um | 181.4 um2 |
| dovetail_taper_hv | Y = !A, three inverters into the PU load, 0 to VDDIO in and out | 3.3 V | 11.5 um | 173.9 um2 |
| dovetail_taper_lv | Y = !A, one inverter into the PD load | 1.2 V | 4.0 um | 60.5 um2 |
| dovetail_delay_fixed | Y = A, the matching delay, 0 to VDDIO in, 0 to VDD out | both | 20.5 um | 310.0 um2 |
| dovetail_inv_lv | Y = !A, the inverter PCell at its default size | 1.2 V | 2.0 um | 30.2 um2 |
| dovetail_inv_hv | Y = !A, the inverter PCell at its default size, 0 to VDDIO in and out | 3.3 V | 2.0 um | 30.2 um2 |
| dovetail_tap | ties the substrate and both NWells | both | 2.0 um | 30.2 um2 |
| dovetail_fill | carries rails, track and bands | both | 1.0 um | 15.1 um2 |

The areas are signoff's figures (`signoff run signoff/dovetail.toml`). Every cell has layout, schematic, LEF, Liberty at the seven corners and a Verilog model. The logic cells have one input A and one output Y, both on Metal2, and every cell has the three supply ports, because the rails and the track run through every cell:

| Supply | Typical | Carried on |
|---|---|---|
| VDD | 1.2 V | Metal1 rail at the top edge |
| VSS | 0 V | Metal1 rail at the bottom edge |
| VDDIO | 3.3 V | Metal3 track at mid-height |

Each lane also carries two supply detectors, one inside dovetail_levelup that pulls the converter's output low (pull-up off) while VDD is missing, and one inside dovetail_delay_fixed that holds PD low while VDDIO is too low to write its latch. They are described in [doc/supply_detectors.rst](doc/supply_detectors.rst).

## Converter

dovetail_levelup drives two 3.3 V legs from A and its complement into a cross-coupled 3.3 V PMOS pair, each PMOS under a series PMOS that weakens the side being pulled down. Its sizing is in [doc/levelup_study.rst](doc/levelup_study.rst). In Liberty it is a low-to-high level shifter. It takes 1.91 times the area of the kit's sg13g2_LevelUp (4.75 by 20.04 um), which has no detector. Into 10 fF with a 50 ps input ramp, after extraction, against the kit's cell from its own netlist (`python -m dovetail.study.levelup_kit`, run build/study/levelup/extracted/):

| Corner | Ours rise/fall (ps) | Kit rise/fall (ps) | Ours energy per cycle (fJ) | Kit energy per cycle (fJ) | Ours VDDIO static (nA) | Kit VDDIO static (nA) |
|---|---|---|---|---|---|---|
| typ_27C | 196/354 | 551/638 | 878 | 797 | 406 | 0.00 |
| typ_m40C | 167/312 | 458/533 | 874 | 770 | 508 | 0.00 |
| typ_125C | 238/415 | 654/809 | 890 | 833 | 315 | 0.27 |
| slow_125C | 385/588 | 1332/1255 | 752 | 734 | 221 | 0.09 |
| fast_m40C | 123/233 | 288/416 | 1061 | 938 | 705 | 0.01 |
| sf_m40C | 310/332 | 1470/1449 | 1280 | 1615 | 864 | 0.00 |
| fs_125C | 203/432 | 371/817 | 675 | 574 | 162 | 0.29 |

The energy is all that both supplies deliver over one full input cycle, the 109 fJ of the load at 3.3 V included. The static current is the larger of the two input states, and almost all of ours is the VDD-missing detector's feed.

## Pull-up path

dovetail_taper_hv is three 3.3 V inverters (L 0.45 um, n/p 0.30/2.40, 2.50/3.60 and 7.50/18.00 um) into the PU load, the 106.56 um pull-up PMOS of the kit's sg13g2_IOPadOut16mA. Its sizing is in [doc/taper_study.rst](doc/taper_study.rst). D through dovetail_levelup and dovetail_taper_hv to PU, with every cell as signoff extracts it and lane 0's routed wires between them, takes this fraction of the time of the kit's sg13g2_GateLevelUpInv on the same load (`python -m dovetail.study.pu_kit`, run build/study/pu_kit/extracted/):

| Corner | Ours rise/fall (ps) | Kit rise/fall (ps) | Ratio rise/fall |
|---|---|---|---|
| typ_27C | 850/751 | 1104/1205 | 0.769/0.623 |
| typ_m40C | 740/662 | 939/1036 | 0.788/0.639 |
| typ_125C | 1029/892 | 1393/1429 | 0.739/0.624 |
| slow_125C | 1352/1176 | 1921/2318 | 0.704/0.507 |
| fast_m40C | 607/522 | 789/749 | 0.769/0.698 |
| sf_m40C | 876/650 | 1881/1954 | 0.466/0.333 |
| fs_125C | 1050/968 | 1423/1273 | 0.738/0.761 |

The limit is 0.85 on each edge at every corner (rows pu_vs_kit_rise and pu_vs_kit_fall). signoff cannot take the kit's I/O cells into a bench, so both rows stay pending with a 'tool:' reason, and `make test` runs `python -m dovetail.study.pu_kit --check` in their place. It gives the same delays for our path as signoff's own run of benches/skew.sp, and the kit's figures of the first design review's R1 at typ_27C, as tests hold. The kit's cell runs from its netlist with no wiring, which favours the kit.

With VDD at 0 V and VDDIO ramped in 100 ns and in 10 us, PU stays at 99.81% of VDDIO or more at every corner once VDDIO is above 1.5 V (row powerup_pu). With D = 1, VDD lost and VDDIO dipping to 1 V and back (the second review's case 1), PU ends at 100.0% of VDDIO (row brownout_pu), and with VDD lost while VDDIO waits at 1.0 to 2.5 V it stays at 99.70% or more (row late_vdd_pu). These are signoff's runs, build/signoff/dovetail/spec/.

## Pull-down path and skew

dovetail_delay_fixed takes the converter's output through three 3.3 V inverters that follow the 3.3 V taper edge for edge, into a level-down latch whose two 3.3 V NMOS pull against cross-coupled 1.2 V PMOS on VDD. Its output drives dovetail_taper_lv (n/p 2.88/5.76 um), which drives PD, the gate of a 40 um thin-oxide pull-down. The two cells abut with their pins facing, so the sensitive link stays 0.5 um long. The sizes come from a fit on extracted netlists over the seven corners ([doc/matching_delay_study.rst](doc/matching_delay_study.rst)).

The skew is t(PU) - t(PD), each from D at VDD/2 to half of its own swing, in benches/skew.sp with every cell as signoff extracts it. The routed column has lane 0's wires from the routed block between the cells and is signoff's own run (`signoff run signoff/dovetail.toml`, build/signoff/dovetail/spec/skew/). The ideal column shorts those wires. Both come from `python -m dovetail.study.lane_skew` (run build/study/lane_skew/extracted/), whose routed runs equal signoff's to the 0.01 ps printed. The last column is how far the routed skew moved when the devices went onto PDKMaster, against main 43a2677, both read from the "with" runs of `python -m dovetail.study.detector_skew` (build/study/detector_skew/), which equal signoff's. It moved by 0.05 ps at most, because PDKMaster's strings sit where our own drawing put them and only the Activ beside a step in width and the pSD around a substrate tie got smaller.

| Corner | skew_rise routed (ps) | skew_rise ideal (ps) | skew_fall routed (ps) | skew_fall ideal (ps) | Move since 43a2677, rise/fall (ps) |
|---|---|---|---|---|---|
| typ_27C | +9.94 | +5.83 | -1.89 | -1.76 | +0.00/-0.02 |
| typ_m40C | +0.52 | -2.76 | -1.36 | -1.27 | +0.00/-0.04 |
| typ_125C | +26.23 | +20.68 | -0.99 | -0.80 | +0.02/+0.02 |
| slow_125C | -18.11 | -24.73 | -20.68 | -20.11 | +0.02/-0.05 |
| fast_m40C | +25.66 | +22.86 | +3.57 | +3.43 | +0.00/+0.00 |
| sf_m40C | -14.88 | -16.88 | -13.51 | -12.99 | +0.01/-0.04 |
| fs_125C | +29.89 | +22.70 | +6.57 | +6.31 | +0.04/+0.02 |

Every corner holds the 50 ps limit on both edges (rows skew_rise and skew_fall), and typ_27C holds 15 ps (skew_rise_typ, skew_fall_typ). The 20 ps stretch target is missed on a rising D at three corners and on a falling D at slow_125C, and break-before-make is missed at four corners. Those misses, and everything of the plan that is not built yet, are listed with their values in [signoff/pending](signoff/pending), which is one of the library's results.

Each fF on the matching delay's output moves skew_rise by -1.6 ps at typ_27C and -2.6 ps at slow_125C (`python -m dovetail.study.delay_checks`, run build/study/delay_checks/sensitivity/), so a routed lane must keep that link short. The load slopes of the cells' Liberty tables give -1.5 and -2.4 ps.

## Routed block

flow/ places and routes dovetail_block with OpenROAD: four 80 um pad lanes and a 40 um observation lane in one row, 360 by 45.36 um, with every row cell used. Each pad lane's cells sit at fixed sites with PU and PD over the pad's c2p pin, and lane 0's wires are copied into the other lanes so that all four carry the same. signoff's routed check passes on the streamed block: the kit's DRC finds no violation and LVS matches its 210 devices. The block, its lane check and the extraction of lane 0's wires for the skew bench are described in [doc/routed_block.rst](doc/routed_block.rst).

## Layout generation

The cells are generated in Python by `dovetail/pcells` and `dovetail/cells`. Every transistor of a row cell is drawn by PDKMaster's layouter in c4m-pdk-ihpsg13g2's technology and placed into the cell with pdkmaster.io.klayout (`dovetail/pcells/devices.py`). Each gate is the technology's MOSFET at the layouter's least sd width, which also bridges every uncontacted node and steps the Activ Act.c from the wider of two gates. Each contacted diffusion, each gate contact and each substrate or well tie is a Cont wire. Our klayout.db code keeps the slice itself (boundary, rails, the VDDIO track and the well, implant and oxide bands from edge to edge), the gate bars and the poly from each finger to its bar, the supply straps, risers, tracks and pins. The layouter checks no rules, so that code also sizes and spaces every pad it adds, for example a gate's Metal1 (the layouter's own is under M1.d) and a narrow drain's Metal1 grown to hold its Via1. The implant, well and oxide that PDKMaster draws around a device are cut at the cell's edges, where the slice's bands carry them on.

c4m-flexcell is not used, because its SG13G2 canvases are 5.31 um (1.2 V) and 5.53 um (3.3 V) tall with one oxide each, while the slice is 15.12 um with thin and thick devices in one row. The row cells are assembled on our own canvas from the same PDKMaster device strings.

klayout.db draws part of a device only where PDKMaster's drawing fails the kit's DRC. `make fallbacks` draws each such part through PDKMaster alone and as the project draws it, runs the kit's run_drc.py on each and fails unless exactly the listed rules fire (run build/fallbacks/):

| Part | Drawn by | Kit DRC |
|---|---|---|
| stacked_pair PCell with one 1.2 V and one 3.3 V device | PDKMaster for each device and its contacts, with the middle node widened to 0.84 um so that the thick device's oxide stays 0.34 um (TGO.d) from the thin gate; klayout.db for the plain Activ bridge across that node and the oxide over the thick device | through `transistors_layout`, TGO.c 1 and Gat.a3 1 (part mixed_pair), because it draws the thick device's oxide 0.27 um around its own Activ with no parameter to move it, so the thin gate lands under it; as drawn, clean (part mixed_pair_bridged) |
| 3.3 V NWell tie under ThickGateOx, in dovetail_tap, dovetail_delay_fixed and the tap PCell | PDKMaster | clean at the slice's 0.40 by 2.50 um (part hv_nwell_tie_slice); only a tie of one least contact fails, TGO.f 2 with the oxide 0.84 um tall against 0.86 um (part hv_nwell_tie_least), so it is no fallback |

The primitive PCells (`stacked_pair`, `inverter`, `tap`) are registered as the KLayout library `dovetail` and draw with the same code. In the KLayout application, whose Python 3.13 cannot import the venv's packages, the library loads but a PCell stops with an ImportError that says so. A Python 3.13 venv for the application is on the pending list (plan:pcells:application).

PDKMaster's technology is also the second source of the kit's rules: `tests/test_pdkmaster.py` holds the values in `dovetail/pcells/rules.py`, each named by its rule in the kit's layout rules, to it.

## Building and testing

On a fresh machine:

    make            # every cell and view into build/
    make block      # the routed block into build/block/
    make wires      # lane 0's extracted wires for the skew bench, and the lanes compared
    make test       # what CI runs: pytest, the kit-ratio check, the lane and wire checks, the detector checks, then the whole sign-off
    make fallbacks  # PDKMaster's drawing of each klayout.db part, with the kit's DRC on it

`make` makes its own Python 3.11 venv in `.venv` from the pinned `requirements.txt`. `make update` copies the rebuilt LEF, Liberty and Verilog over the committed ones.

The project needs these tools on the machine: Python 3.11, ngspice 45 with the kit's OSDI models, Magic and Netgen (used by signoff), KLayout, OpenROAD, OpenSTA (`sta`), Yosys, and `signoff`, the sign-off command. The kit is IHP SG13G2 under `$PDK_ROOT`.

## Sign-off

`signoff run signoff/dovetail.toml` judges what the build made: DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty and its arcs against fresh ngspice runs, the spec rows, rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The spec rows and corners come from `signoff/dovetail.limits.toml`, a locked copy of the specification that the project never edits. The project's own rows and the planted faults are listed in [doc/signoff.rst](doc/signoff.rst).

## Layout of the repository

| Path | Holds |
|---|---|
| dovetail/ | the Python package: slice, PCells and PDKMaster device strings (pcells/), cell generators, view writers, characteriser, studies, the ngspice runner that the last two share (spice.py), the routed block's DEF reader, lane check and lane stepping (defread.py, lanes.py), and the lane wires from the block's SPEF (lanewires.py) |
| cells/ | schematics, one SPICE file per cell, written as source; the layout reads its device sizes from them |
| lef/, lib/, verilog/ | committed views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases for inputs we write, tests/faults for the planted faults |
| benches/ | ngspice decks for signoff's spec rows, and benches/skew_kit.sp for the kit's pre-driver |
| flow/ | the routed block: its structural Verilog, the OpenROAD Tcl (place and route, then the stepped block read back and extracted) and the KLayout stream-out |
| doc/ | slice, supply detectors, routed block, sign-off rows and faults, converter and taper sizing studies, the matching delay study, design review |
