"""Puts several drawings into one layout, so that one run of the kit's DRC
deck checks them all (crate::flow::klayout::drc_batch).

Starting KLayout and setting up the deck cost about 7 s of CPU a run, nearly
all of it fixed: a lone cell and a 39-drawing layout both take about 4 s in
the deck itself. Each drawing's top cell is copied, with its whole tree, as a
cell of its own, `rotary_batch_<k>` (k: its line in the jobs file, from 0),
and placed in the top cell `rotary_batch`, side by side along x with GAP_UM
between their boxes: well past the deck's largest distance (dnwell.2,
6.3 um), so that no rule sees two drawings at once. The deck runs in deep
mode and reports each item in the cell that holds it; the map says which
drawing each cell belongs to, so that every item is counted against its own
drawing and no other.

  python drc_batch.py JOBS OUT_GDS MAP
JOBS: one drawing a line, `<gds>\t<top cell>`. MAP: one cell a line,
`<cell>\t<k>`, every cell of the merged layout but the top. Exits 1 naming
the file and the problem when a GDS cannot be read or lacks its cell.
"""

import sys

import klayout.db as db

TOP = "rotary_batch"
GAP_UM = 50.0


def fail(msg):
    sys.stderr.write(f"drc_batch: {msg}\n")
    sys.exit(1)


def main(argv):
    if len(argv) != 4:
        fail("usage: drc_batch.py JOBS OUT_GDS MAP")
    jobs_path, out_path, map_path = argv[1:]
    jobs = []
    with open(jobs_path) as f:
        for n, line in enumerate(f, 1):
            parts = line.rstrip("\n").split("\t")
            if len(parts) != 2 or not parts[0] or not parts[1]:
                fail(f"{jobs_path} line {n}: expected '<gds>\\t<top cell>', got {line!r}")
            jobs.append(parts)
    if not jobs:
        fail(f"{jobs_path}: no drawing")
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(TOP)
    owner = {}
    x = 0
    for k, (gds, cell) in enumerate(jobs):
        src = db.Layout()
        try:
            src.read(gds)
        except Exception as e:  # the reader's own message names the problem
            fail(f"{gds}: cannot be read: {e}")
        if abs(src.dbu - out.dbu) > 1e-12:
            fail(f"{gds}: database unit {src.dbu} um, expected {out.dbu}")
        c = src.cell(cell)
        if c is None:
            fail(f"{gds}: no cell {cell}")
        before = set(range(out.cells()))
        nc = out.create_cell(f"{TOP}_{k}")
        nc.copy_tree(c)
        for ci in set(range(out.cells())) - before:
            owner[out.cell_name(ci)] = k
        box = nc.bbox()
        if box.empty():
            fail(f"{gds}: cell {cell} is empty")
        top.insert(db.CellInstArray(nc.cell_index(), db.Trans(db.Point(x - box.left, -box.bottom))))
        x += box.width() + int(round(GAP_UM / out.dbu))
    out.write(out_path)
    with open(map_path, "w") as f:
        for name in sorted(owner):
            f.write(f"{name}\t{owner[name]}\n")


if __name__ == "__main__":
    main(sys.argv)
