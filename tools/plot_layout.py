#!/usr/bin/env python3
"""Draw the drawn cells side by side at one scale (today the core, which holds every leaf cell).

Usage: plot_layout.py WORK_DIR OUT_PNG
"""
import os
import subprocess
import sys

import klayout.db as kdb
import klayout.lay as klay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["verda_core"]
GAP_UM = 10.0
LABEL_UM = 250.0
AXES_WIDTH_IN = 7.6
DPI = 100


def kit_file(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", *parts)


def write_gds(work):
    mags = [os.path.join(ROOT, "build", "mag", f"{cell}.mag") for cell in CELLS]
    missing = [p for p in mags if not os.path.isfile(p)]
    if missing:
        raise SystemExit("no layout " + ", ".join(missing) + " (make build/mag/CELL.mag)")
    magicrc = kit_file("magic", "sky130A.magicrc")
    if not os.path.isfile(magicrc):
        raise SystemExit(f"no Magic setup for the kit at {magicrc}")

    script = os.path.join(work, "write_gds.tcl")
    gds = [os.path.join(work, f"{cell}.gds") for cell in CELLS]
    with open(script, "w") as f:
        for mag, out in zip(mags, gds):
            if os.path.exists(out):
                os.remove(out)
            f.write(f"load {mag[:-len('.mag')]}\n")
            f.write(f"gds write {out}\n")
        f.write("quit -noprompt\n")

    with open(os.path.join(work, "write_gds.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, script],
                       cwd=work, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True)
    for out in gds:
        if not os.path.isfile(out):
            raise SystemExit(f"Magic wrote no {out}, see {work}/write_gds.log")
    return gds


def arrange(sizes):
    """Lower-left corner of each cell: the largest on the right, the others in a column at its left.

    At one scale the decoupling array dwarfs the rest, so a single row would leave the small cells and
    their labels crowded together at one end.
    """
    largest = max(sizes, key=lambda c: sizes[c][0] * sizes[c][1])
    others = [c for c in CELLS if c != largest]
    if not others:
        return {largest: (0.0, 0.0)}, largest
    column = max(sizes[c][0] for c in others)
    top = max(sizes[largest][1], sum(sizes[c][1] for c in others) + GAP_UM * (len(others) - 1))
    corners = {}
    y = top
    for cell in others:
        y -= sizes[cell][1]
        corners[cell] = (0.0, y)
        y -= GAP_UM
    corners[largest] = (column + LABEL_UM, 0.0)
    return corners, largest


def place(gds):
    """One layout holding every cell at its place, and each cell's box there."""
    layout = kdb.Layout()
    for path in gds:
        layout.read(path)
    drawn = {}
    for cell in CELLS:
        index = layout.cell_by_name(cell)
        if index is None or layout.cell(index) is None:
            raise SystemExit(f"{cell}: not in its GDS")
        box = layout.cell(index).dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise SystemExit(f"{cell}: empty layout")
        drawn[cell] = (index, box)

    corners, largest = arrange({c: (b.width(), b.height()) for c, (_, b) in drawn.items()})
    top = layout.create_cell("overview")
    boxes = {}
    for cell, (index, box) in drawn.items():
        x, y = corners[cell]
        top.insert(kdb.DCellInstArray(index, kdb.DTrans(kdb.DVector(x - box.left, y - box.bottom))))
        boxes[cell] = kdb.DBox(x, y, x + box.width(), y + box.height())
    return layout, top, boxes, largest


def render(layout, top, extent, path, width_px, height_px):
    view = klay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    lyp = kit_file("klayout", "tech", "sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(extent)
    view.save_image_with_options(path, width_px, height_px, 0, 2, 0.0, extent, False)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    work, out = os.path.abspath(argv[1]), argv[2]
    os.makedirs(work, exist_ok=True)

    layout, top, boxes, largest = place(write_gds(work))
    total = 0.0
    for cell, box in boxes.items():
        area = box.width() * box.height()
        total += area
        print(f"{cell:14s} {box.width():8.2f} x {box.height():8.2f} um  {area:10.1f} um2")
    print(f"{'sum':14s} {'':24s} {total:10.1f} um2")

    # one scale for every cell
    width = max(b.right for b in boxes.values())
    height = max(b.top for b in boxes.values())
    margin = 0.02 * width
    extent = kdb.DBox(-margin, -margin, width + margin, height + margin)
    headroom = 0.14 * height
    px_per_um = AXES_WIDTH_IN * DPI / extent.width()
    axes_height_in = (extent.height() + headroom) * px_per_um / DPI
    fig = plt.figure(figsize=(AXES_WIDTH_IN + 0.85, axes_height_in + 0.6), dpi=DPI)
    ax = fig.add_axes([0.7 / (AXES_WIDTH_IN + 0.85), 0.5 / (axes_height_in + 0.6),
                       AXES_WIDTH_IN / (AXES_WIDTH_IN + 0.85), axes_height_in / (axes_height_in + 0.6)])
    raw = os.path.join(work, "layout_raw.png")
    render(layout, top, extent, raw, round(extent.width() * px_per_um), round(extent.height() * px_per_um))

    ax.imshow(mpimg.imread(raw), extent=(extent.left, extent.right, extent.bottom, extent.top),
              interpolation="antialiased")
    column = max((b.right for c, b in boxes.items() if c != largest), default=0.0)
    for cell, box in boxes.items():
        label = f"{cell}\n{box.width() * box.height():,.0f} µm²"
        if cell == largest:
            ax.text(box.center().x, box.top + 0.03 * height, label, ha="center", va="bottom", fontsize=8)
        else:
            ax.text(column + 6, box.center().y, label, ha="left", va="center", fontsize=8)
    ax.set_xlim(extent.left, extent.right)
    ax.set_ylim(extent.bottom, extent.top + headroom)
    ax.set_xlabel("x (µm)")
    ax.set_ylabel("y (µm)")
    fig.savefig(out)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
