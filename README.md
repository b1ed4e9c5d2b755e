# dovetail-delay

Cells for the timing side of a 3.3 V output buffer on IHP SG13G2, after Chen and Ker (An Output Buffer for 3.3-V Applications in a 0.13-µm 1/2.5-V CMOS Process, Section II.C). A 1.2 V data signal reaches the pad's output stage over two paths: the pull-up path level-shifts it and drives the pull-up PMOS gate (PU) through a 3.3 V taper buffer, and the pull-down path stays at 1.2 V and drives the pull-down NMOS gate (PD) through a matching delay and a 1.2 V taper buffer. The cells make the two gate signals arrive together.

Every row cell is drawn on one 80 um slice, the width of the kit's pad cell, so a whole pre-driver sits directly above its pad. The slice is described in [doc/slice.rst](doc/slice.rst).

## Cells

| Cell | Function | Domain | Width | State |
|---|---|---|---|---|
| dovetail_levelup | Y = A, 0 to VDD in, 0 to VDDIO out | both | 19.0 um | layout, schematic, LEF, Liberty at seven corners, Verilog |
| dovetail_tap | ties the substrate and both NWells | both | 2.0 um | layout, schematic, LEF, Liberty, Verilog |
| dovetail_fill | carries rails, track and bands | both | 1.0 um | layout, schematic, LEF, Liberty, Verilog |

dovetail_levelup is the plan's stacked converter: two 3.3 V legs driven by A and its complement pull down a cross-coupled 3.3 V PMOS pair, each PMOS under a series PMOS that weakens the side being pulled down. Its sizing is in [doc/levelup_study.rst](doc/levelup_study.rst). A small guard, powered from VDDIO, pulls the converter's output low whenever VDD is missing, so an old high state cannot keep the pad's pull-up on through a loss of VDD. While VDD is up, the guard draws at most 106 nA from VDDIO (typ_125C, before extraction, from the sizing study's run). In Liberty the cell is a low-to-high level shifter.

The taper buffers, the matching delay and the two plain inverters come next. Everything of the plan that is not built yet, and every figure that is not met, is listed in [signoff/pending](signoff/pending). That list is one of the library's results: the corners that miss a skew target will be listed there with their measured values.

Every cell has three supply ports, because the rails and the track run through every cell.

| Supply | Typical | Carried on |
|---|---|---|
| VDD | 1.2 V | Metal1 rail at the top edge |
| VSS | 0 V | Metal1 rail at the bottom edge |
| VDDIO | 3.3 V | Metal3 track at mid-height |

## Building

On a fresh machine:

    make            # every cell and view into build/
    make test       # what CI runs: pytest, then the whole sign-off

`make` makes its own Python 3.11 venv in `.venv` from the pinned `requirements.txt`. `make update` copies the rebuilt LEF, Liberty and Verilog over the committed ones.

The project needs these tools on the machine: Python 3.11, ngspice 45 with the kit's OSDI models, Magic and Netgen (used by signoff), KLayout, OpenSTA (`sta`), Yosys, and `signoff`, the sign-off command. The kit is IHP SG13G2 under `$PDK_ROOT`.

## Sign-off

`signoff run signoff/dovetail.toml` judges what the build made: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and its arcs against fresh ngspice runs, the spec rows, rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The spec rows and corners come from `signoff/dovetail.limits.toml`, a locked copy of the specification that the project never edits.

Besides the locked rows, `signoff/dovetail.toml` holds one row of the project's own. `brownout_y` runs `benches/levelup_brownout.sp`, in which VDD is lost while Y is high and VDDIO dips to 1 V and comes back. Y must then stay at most 10% of VDDIO.

The planted faults live in `tests/faults` as patches that signoff applies to a copy of the project.

| Fault | Change | Caught by |
|---|---|---|
| levelup_leg_open | one leg's drain left off its cross-coupled node, in layout only | lvs |
| levelup_leg_open_schematic | the same leg opened in layout and schematic alike | logic |
| levelup_guard_open | the guard's hold device opened in layout and schematic alike | spec:brownout_y |

## Layout generation and its fallbacks

The cells are generated in Python with klayout.db, in the kit's layer numbers, by `dovetail/pcells` and `dovetail/cells`. The primitive PCells (`stacked_pair`, `inverter`, `tap`) are registered as the KLayout library `dovetail`, so they can be placed in KLayout as well.

PDKMaster and c4m-pdk-ihpsg13g2 serve as the second source of the kit's rules: `tests/test_pdkmaster.py` holds the values in `dovetail/pcells/rules.py` and the PCells' least sizes to PDKMaster's technology. They do not serve for drawing these cells, and neither does c4m-flexcell, so every part falls back to klayout.db:

| Part | Why klayout.db draws it |
|---|---|
| every row cell | c4m-flexcell's canvases for SG13G2 are 5.31 um (1.2 V) and 5.53 um (3.3 V) tall and hold one oxide flavour each, while our slice is 15.12 um with thin and thick devices in one row |
| inverter and tap PCells | they are drawn on the slice's bands, with the same helpers as the row cells |
| stacked_pair PCell | a mixed pair puts one gate under ThickGateOx and one outside it in a single Activ, which no c4m canvas draws |

klayout-pex is not installed yet. It comes with the skew study, which extracts the cells a second way and compares the two extractions.

The rule values the generators use are in `dovetail/pcells/rules.py`, each named by its rule in the kit's layout rules.

## Layout of the repository

| Path | Holds |
|---|---|
| dovetail/ | the Python package: slice, PCells, cell generators, view writers, characteriser, studies |
| cells/ | schematics, one SPICE file per cell, written as source; the layout reads its device sizes from them |
| lef/, lib/, verilog/ | committed views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases for inputs we write, tests/faults for the planted faults |
| doc/ | slice, converter sizing study, design review |
