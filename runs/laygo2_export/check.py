# ======================================================================
# check.py   laygo2 GDS export of the seed bitcell
# ======================================================================

import sys
import tempfile
from pathlib import Path

import klayout.db as kdb
from laygo2.interface.gdspy import export
from laygo2.object.database import Library

from atitune import ROOT
from atitune.layout import pd12t, tech
from atitune.sizing import load


def main():
    design, plan = pd12t.draw(load(ROOT / "sizing/pd12t.toml"))
    library = Library(name="atitune")
    library.append(design)

    with tempfile.TemporaryDirectory() as folder:
        layermap = Path(folder) / "sky130.layermap"
        lines = [f"{name} drawing {layer} {datatype}"
                 for name, (layer, datatype) in tech.GDS_LAYERS.items()]
        lines += [f"{name} label {layer} {datatype}"
                  for name, (layer, datatype) in tech.LABEL_LAYERS.items()]
        layermap.write_text("\n".join(lines) + "\n")
        gds = Path(folder) / "pd12t.gds"
        export(library, str(gds), cellname="pd12t", layermapfile=str(layermap))

        layout = kdb.Layout()
        layout.read(str(gds))
        cell = layout.top_cell()
        labels = [shape.text_string for index in layout.layer_indexes()
                  for shape in cell.shapes(index).each() if shape.is_text()]
        width_um = cell.bbox().width() * layout.dbu

    print(f"drawn width      {(plan['right'] - plan['left']) / 1000:.3f} um")
    print(f"exported width   {width_um:.3f} um")
    print(f"exported labels  {len(labels)} of 11")
    return 0


if __name__ == "__main__":
    sys.exit(main())
