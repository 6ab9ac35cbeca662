import json
import sys
from pathlib import Path

import pya

# specs and out are set by klayout's -rd options
specs = json.loads(Path(specs).read_text())  # noqa: F821
outdir = Path(out)  # noqa: F821
outdir.mkdir(parents=True, exist_ok=True)

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    print("error: the kit's SG13_dev PCell library is not loaded (KLAYOUT_PATH)", file=sys.stderr)
    sys.exit(2)

for name, spec in specs.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    declaration = library.layout().pcell_declaration(spec["pcell"])
    if declaration is None:
        print(f"error: no PCell {spec['pcell']} in SG13_dev", file=sys.stderr)
        sys.exit(2)
    device = layout.create_cell(spec["pcell"], "SG13_dev", spec["params"])
    if device is None:
        print(f"error: PCell {spec['pcell']} refused {spec['params']}", file=sys.stderr)
        sys.exit(2)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())

    shapes = {}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        region = pya.Region(top.shapes(layer))
        boxes = []
        for polygon in region.each_merged():
            box = polygon.bbox()
            boxes.append([box.left, box.bottom, box.right, box.top, polygon.is_box()])
        if boxes:
            shapes[f"{info.layer}/{info.datatype}"] = boxes
    bbox = top.bbox()
    record = {"name": name, "pcell": spec["pcell"], "params": spec["params"],
              "bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top], "shapes": shapes}
    layout.write(str(outdir / f"{name}.gds"))
    (outdir / f"{name}.json").write_text(json.dumps(record, indent=1))
    print(f"core {name}: bbox {record['bbox']}")
