"""KLayout library dovetail with the inverter, stacked_pair and tap PCells.

tools/klayout.sh starts the KLayout application with it loaded; in Python, import
dovetail.pcells.library and call register().
"""

import pathlib
import sys

if __name__ == "__main__":
    # KLayout runs the file as a script, so the package root goes on the path first
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

import klayout.db as db

from dovetail.pcells import inverter, stacked_pair, tap

NAME = "dovetail"


class Inverter(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        defaults = inverter.DEFAULTS["lv"]
        flavour = self.param("flavour", self.TypeString, "Flavour", default="lv")
        flavour.add_choice("1.2 V (lv)", "lv")
        flavour.add_choice("3.3 V (hv)", "hv")
        self.param("wn", self.TypeDouble, "NMOS width per finger", default=defaults["wn"], unit="um")
        self.param("wp", self.TypeDouble, "PMOS width per finger", default=defaults["wp"], unit="um")
        self.param("l", self.TypeDouble, "Length", default=defaults["l"], unit="um")
        self.param("fingers", self.TypeInt, "Fingers", default=defaults["fingers"])
        self.param("fitted_flavour", self.TypeString, "Flavour the sizes were fitted to",
                   default="lv", hidden=True)

    def coerce_parameters_impl(self):
        # The hidden flavour tells a new flavour from a size that is simply wrong, which must
        # still fail with its LayoutError.
        if self.flavour != self.fitted_flavour:
            self.wn, self.wp, self.l = inverter.fit_flavour(self.flavour, self.wn, self.wp, self.l)
            self.fitted_flavour = self.flavour

    def display_text_impl(self):
        return f"inverter {self.flavour} wn={self.wn} wp={self.wp} l={self.l} x{self.fingers}"

    def produce_impl(self):
        inverter.draw_inverter(self.layout, self.cell.name, self.flavour, self.wn, self.wp,
                               self.l, self.fingers, cell=self.cell)


class StackedPair(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        defaults = stacked_pair.DEFAULTS
        for index in (1, 2):
            flavour = self.param(f"flavour{index}", self.TypeString, f"Flavour of device {index}",
                                 default=defaults[f"flavour{index}"])
            flavour.add_choice("1.2 V (lv)", "lv")
            flavour.add_choice("3.3 V (hv)", "hv")
        kind = self.param("type", self.TypeString, "Type", default=defaults["type"])
        kind.add_choice("nmos", "nmos")
        kind.add_choice("pmos", "pmos")
        for index in (1, 2):
            self.param(f"w{index}", self.TypeDouble, f"Width of device {index}",
                       default=defaults[f"w{index}"], unit="um")
            self.param(f"l{index}", self.TypeDouble, f"Length of device {index}",
                       default=defaults[f"l{index}"], unit="um")
        self.param("fingers", self.TypeInt, "Pairs in parallel", default=defaults["fingers"])
        self.param("middle_contact", self.TypeBoolean, "Contact on the middle node",
                   default=defaults["middle_contact"])
        for index in (1, 2):
            self.param(f"fitted_flavour{index}", self.TypeString, f"Flavour l{index} was fitted to",
                       default=defaults[f"flavour{index}"], hidden=True)

    def coerce_parameters_impl(self):
        for index in (1, 2):
            flavour = getattr(self, f"flavour{index}")
            if flavour != getattr(self, f"fitted_flavour{index}"):
                setattr(self, f"l{index}", inverter.fit_length(flavour, getattr(self, f"l{index}")))
                setattr(self, f"fitted_flavour{index}", flavour)

    def display_text_impl(self):
        return (f"stacked_pair {self.type} {self.flavour1}/{self.flavour2} "
                f"w={self.w1}/{self.w2} l={self.l1}/{self.l2} x{self.fingers}")

    def produce_impl(self):
        stacked_pair.draw_stacked_pair(
            self.layout, self.cell.name, self.flavour1, self.flavour2, self.type, self.w1, self.w2,
            self.l1, self.l2, self.fingers, self.middle_contact, cell=self.cell)


class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        defaults = tap.DEFAULTS
        self.param("substrate", self.TypeBoolean, "Tie the substrate", default=defaults["substrate"])
        self.param("lv_nwell", self.TypeBoolean, "Tie the 1.2 V NWell", default=defaults["lv_nwell"])
        self.param("hv_nwell", self.TypeBoolean, "Tie the 3.3 V NWell", default=defaults["hv_nwell"])
        self.param("width", self.TypeDouble, "Width", default=defaults["width"], unit="um")

    def display_text_impl(self):
        bands = [name for name in ("substrate", "lv_nwell", "hv_nwell") if getattr(self, name)]
        return f"tap {'+'.join(bands) or 'none'} w={self.width}"

    def produce_impl(self):
        tap.draw_tap(self.layout, self.cell.name, self.substrate, self.lv_nwell, self.hv_nwell,
                     self.width, cell=self.cell)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "dovetail primitives for IHP SG13G2"
        self.layout().register_pcell("inverter", Inverter())
        self.layout().register_pcell("stacked_pair", StackedPair())
        self.layout().register_pcell("tap", Tap())
        self.register(NAME)


def coerced(layout, pcell, parameters):
    """Every parameter of a registered PCell, the given ones after its coercion as the parameter
    editor applies it and the rest at their defaults."""
    library = db.Library.library_by_name(NAME)
    declaration = library.layout().pcell_declaration(pcell) if library is not None else None
    if declaration is None:
        raise KeyError(f"{NAME} has no PCell {pcell}")
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values.update(parameters)
    return dict(zip(values, declaration.coerce_parameters(layout, list(values.values()))))


def register():
    """Registers the library once and returns it."""
    existing = db.Library.library_by_name(NAME)
    if existing is not None and existing.layout().pcell_declaration("tap") is not None:
        return existing
    return Library()


if __name__ == "__main__":
    register()
