# Makes the kit's device PCells (library SG13_dev), one at a time, each into a GDS of its own.
# Run by layout/gds.py as: klayout -zz -r layout/pcell.py -rd specs=FILE.json -rd out=FOLDER
# with KLAYOUT_PATH at the kit's klayout folder. FILE.json is a list of [name, pcell, {param: "value"}].
import json
import os

import pya

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcell: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")

with open(specs) as f:  # noqa: F821 (set by -rd)
    todo = json.load(f)

for name, pcell, params in todo:
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise SystemExit(f"pcell: no PCell {pcell} in SG13_dev")
    known = {p.name for p in decl.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise SystemExit(f"pcell: {pcell} has no parameter {sorted(unknown)}")
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    variant = ly.add_pcell_variant(lib, decl.id(), {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    ly.write(os.path.join(out, name + ".gds"))  # noqa: F821
