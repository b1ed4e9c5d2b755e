"""Logic and supply domains of every row cell, read by the view writers."""

from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VDDIO", "VSS")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input or output
    power: str              # related power pin: VDD or VDDIO


@dataclass(frozen=True)
class Cell:
    name: str
    function: str           # Liberty function of the output, "" for a cell with no logic
    pins: tuple = field(default_factory=tuple)
    about: str = ""

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    @property
    def ports(self):
        return [pin.name for pin in self.pins] + list(SUPPLIES)


CELLS = {
    cell.name: cell
    for cell in (
        Cell("dovetail_levelup", "A",
             (Pin("A", "input", "VDD"), Pin("Y", "output", "VDDIO")),
             "level converter, 0 to VDD in, 0 to VDDIO out"),
        Cell("dovetail_taper_hv", "!A",
             (Pin("A", "input", "VDDIO"), Pin("Y", "output", "VDDIO")),
             "3.3 V taper buffer of three inverters, drives the pull-up gate"),
        Cell("dovetail_taper_lv", "!A",
             (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD")),
             "1.2 V taper stage of one inverter, drives the pull-down gate"),
        Cell("dovetail_delay_fixed", "A",
             (Pin("A", "input", "VDDIO"), Pin("Y", "output", "VDD")),
             "matching delay, 0 to VDDIO in, 0 to VDD out"),
        Cell("dovetail_inv_lv", "!A",
             (Pin("A", "input", "VDD"), Pin("Y", "output", "VDD")),
             "1.2 V inverter at the PCell's default size"),
        Cell("dovetail_inv_hv", "!A",
             (Pin("A", "input", "VDDIO"), Pin("Y", "output", "VDDIO")),
             "3.3 V inverter at the PCell's default size, 0 to VDDIO in"),
        Cell("dovetail_tap", "", (), "substrate and NWell ties"),
        Cell("dovetail_fill", "", (), "rails, VDDIO track and bands across a gap"),
    )
}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"no cell {name} in the catalogue") from None
