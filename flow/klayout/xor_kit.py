"""XOR of our cells against every cell of a kit library, on diffusion (65/20),
poly (66/20), li1 (67/20) and met1 (68/20).

Run with a Python that has the klayout module ($PYTHON_EXE here):

  xor_kit.py compare --kit KIT.gds --out result.json OURS.gds [OURS2.gds ...]
      Every cell of every OURS file (by name, once) is flattened, moved so that
      the bounding box of its four layers starts at (0, 0), and compared with
      every kit cell treated the same way, in each of the 8 orientations (4
      rotations, mirrored or not: a turned copy is still a copy). A kit cell is
      a candidate when each layer has the same bounding box and area as ours
      (equal shapes must); each candidate gets a real XOR per layer, and the
      JSON lists the number of XOR polygons per layer. The verdict (all four empty = equal) is taken by the
      Rust side (flow::klayout::xor_equal).

  xor_kit.py cut --src LIB.gds --cell NAME --rename NEW --dx UM --dy UM [--rot K] [--mirror 1] --out OUT.gds
      Copies one cell (flattened) into a new GDS under a new name, turned by
      K*90 degrees (mirrored about x first if asked) and moved by (dx, dy):
      the positive control that proves the comparison can fail.
"""
import json
import sys

import klayout.db as db

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
NAMES = ["diff", "poly", "li1", "met1"]


def arg(argv, key, default=None):
    if key in argv:
        i = argv.index(key)
        return argv[i + 1]
    if default is None:
        sys.exit(f"xor_kit.py: missing {key}")
    return default


def regions_nm(layout, cell):
    """Four merged regions of the flattened cell, in 1 nm units."""
    # Scale to 1 nm units whatever the file's database unit.
    to_nm = db.ICplxTrans(layout.dbu / 0.001)
    regs = []
    for (l, d) in LAYERS:
        li = layout.find_layer(l, d)
        if li is None:
            r = db.Region()
        else:
            r = db.Region(cell.begin_shapes_rec(li))
        r = r.transformed(to_nm)
        r.merge()
        regs.append(r)
    return regs


def at_origin(regs):
    """The regions moved so that their joint bounding box starts at (0, 0)."""
    box = db.Box()
    for r in regs:
        if not r.is_empty():
            box = box + r.bbox()
    if box.empty():
        return regs, True
    t = db.Trans(-box.left, -box.bottom)
    return [r.transformed(t) for r in regs], False


def signature(regs):
    return [(r.bbox().to_s(), r.area()) for r in regs]


def compare(argv):
    kit_path = arg(argv, "--kit")
    out_path = arg(argv, "--out")
    ours = [a for i, a in enumerate(argv) if not a.startswith("--") and (i == 0 or not argv[i - 1].startswith("--"))]
    kit = db.Layout()
    kit.read(kit_path)
    kit_cells = []
    for c in kit.each_cell():
        regs, empty = at_origin(regions_nm(kit, c))
        kit_cells.append((c.name, regs, empty, signature(regs)))
    result = {"kit": kit_path, "kit_cells": len(kit_cells), "layers": NAMES, "ours": []}
    seen = set()
    for path in ours:
        ly = db.Layout()
        ly.read(path)
        for c in ly.each_cell():
            if c.name in seen:
                continue
            seen.add(c.name)
            raw = regions_nm(ly, c)
            regs, empty = at_origin(raw)
            cands = []
            for k in range(8):
                t = db.Trans(k % 4, k >= 4, 0, 0)
                oregs, _ = at_origin([r.transformed(t) for r in raw])
                sig = signature(oregs)
                for (kname, kregs, kempty, ksig) in kit_cells:
                    if ksig != sig:
                        continue
                    counts = [(a ^ b).count() for a, b in zip(oregs, kregs)]
                    cands.append({"kit_cell": kname, "orientation": str(t), "xor_polygons": counts})
            result["ours"].append({
                "gds": path,
                "cell": c.name,
                "empty_on_all_layers": empty,
                "polygons": [r.count() for r in regs],
                "compared": len(kit_cells),
                "candidates": cands,
            })
    with open(out_path + ".tmp", "w") as f:
        json.dump(result, f, indent=1)
    import os
    os.replace(out_path + ".tmp", out_path)
    print(f"xor_kit: {len(result['ours'])} cell(s) against {len(kit_cells)} kit cells")


def cut(argv):
    src = arg(argv, "--src")
    name = arg(argv, "--cell")
    new = arg(argv, "--rename", name)
    dx = float(arg(argv, "--dx", "0"))
    dy = float(arg(argv, "--dy", "0"))
    rot = int(arg(argv, "--rot", "0"))
    mirror = arg(argv, "--mirror", "0") == "1"
    out = arg(argv, "--out")
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(name)
    if c is None:
        sys.exit(f"xor_kit.py: {src}: no cell {name}")
    ly2 = db.Layout()
    ly2.dbu = ly.dbu
    c2 = ly2.create_cell(new)
    c2.copy_tree(c)
    c2.flatten(True)
    c2.transform(db.DTrans(rot % 4, mirror, dx, dy))
    # Drop the emptied children so the file holds one cell.
    for ci in [x.cell_index() for x in ly2.each_cell() if x.cell_index() != c2.cell_index()]:
        ly2.delete_cell(ci)
    ly2.write(out)


def main():
    argv = sys.argv[1:]
    if not argv:
        sys.exit(__doc__)
    if argv[0] == "compare":
        compare(argv[1:])
    elif argv[0] == "cut":
        cut(argv[1:])
    else:
        sys.exit(f"xor_kit.py: unknown command {argv[0]}")


if __name__ == "__main__":
    main()
