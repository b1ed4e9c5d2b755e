# Places the PCells that a JSON file lists, inside the KLayout application:
# tools/klayout.sh -b -r tests/application/place_pcells.py -rd cases=CASES.json -rd out=DIR
import json
import pathlib

import klayout.db as db

from dovetail.pcells import library as pcell_library

LIBRARY = pcell_library.NAME

# cases and out come from the command line (-rd)
cases = json.loads(pathlib.Path(cases).read_text())
out = pathlib.Path(out)
out.mkdir(parents=True, exist_ok=True)

library = db.Library.library_by_name(LIBRARY)
if library is None:
    raise RuntimeError(f"the application has no library {LIBRARY}")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dovetail_application")
coerced = {}
y = 0.0

for name, case in cases.items():
    if library.layout().pcell_declaration(case["pcell"]) is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {case['pcell']}")
    parameters = dict(case["parameters"])

    # a flavour change as the parameter editor makes it, through the PCell's own coercion
    if case.get("coerce"):
        parameters = pcell_library.coerced(layout, case["pcell"], {**parameters, **case["coerce"]})
        coerced[name] = parameters

    # each case in a cell of its own name, which stays empty where the PCell fails; the failed
    # variant itself is nameless with a one-point box, and a GDS cannot hold it
    holder = layout.create_cell(name)
    variant = layout.create_cell(case["pcell"], LIBRARY, parameters)
    if variant is not None and variant.bbox().area() > 0:
        holder.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(0.0, y)))
    y += 40.0

options = db.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(str(out / "pcells.gds"), options)
(out / "coerced.json").write_text(json.dumps(coerced, indent=1, sort_keys=True))
print(f"{len(cases)} cases into {out}")
