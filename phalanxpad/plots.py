# Datasheet plots

import argparse
import sys
from pathlib import Path

import numpy as np

from phalanxpad import measure


def _axes():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    return pyplot, figure, axes


def leakage_plot(folder, output):
    """Pad leakage magnitude against the pad voltage, one curve a run folder."""
    paths = sorted(Path(folder).glob("**/dc.txt"))
    if not paths:
        raise measure.ExtractionError(f"{folder}: no dc waveform")
    pyplot, figure, axes = _axes()
    for path in paths:
        table = measure.read_table(path, ["v(pad)", "i(vleak)"])
        axes.semilogy(table["v(pad)"], np.abs(table["i(vleak)"]) * measure.FEMTO, label=path.parent.name[:40])
    axes.set_xlabel("pad voltage (V)")
    axes.set_ylabel("|pad current| (fA)")
    axes.grid(True, which="both", alpha=0.3)
    if len(paths) <= 6:
        axes.legend(fontsize=6)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    pyplot.close(figure)
    print(f"wrote {output} from {len(paths)} runs")


# drawing order and colours of the layout plot
LAYOUT_LAYERS = [
    ((64, 20), "N-well", "#c8e6c9"),
    ((65, 20), "diffusion", "#8bc34a"),
    ((65, 44), "tap", "#558b2f"),
    ((66, 20), "poly", "#e53935"),
    ((67, 20), "li1", "#7e57c2"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#fb8c00"),
]


def layout_plot(gds, output):
    """Top cell of a GDS file, drawing layers only, with its labels."""
    import gdstk

    library = gdstk.read_gds(gds)
    top = library.top_level()
    if len(top) != 1:
        raise measure.ExtractionError(f"{gds}: {len(top)} top cells where one is expected")
    cell = top[0]
    pyplot, figure, axes = _axes()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure.set_size_inches(4.5, 4.5 * (y1 - y0) / (x1 - x0))
    for layer, name, colour in LAYOUT_LAYERS:
        polygons = [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == layer]
        for polygon in polygons:
            axes.fill(*polygon.points.T, color=colour, alpha=0.55, linewidth=0)
        axes.plot([], [], color=colour, linewidth=6, label=name)
    for text in cell.get_labels():
        axes.text(*text.origin, text.text, fontsize=6, ha="center", va="center")
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=5, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axes.set_title(cell.name, fontsize=8)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, bbox_inches="tight")
    pyplot.close(figure)
    print(f"wrote {output} from {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phalanxpad plots")
    parser.add_argument("kind", choices=["leakage", "layout"])
    parser.add_argument("source", help="run folder (leakage) or GDS file (layout)")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.kind == "layout":
            layout_plot(args.source, args.output)
        else:
            leakage_plot(args.source, args.output)
    except measure.ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
