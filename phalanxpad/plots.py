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


def main(argv=None):
    parser = argparse.ArgumentParser(description="phalanxpad plots")
    parser.add_argument("kind", choices=["leakage"])
    parser.add_argument("folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        leakage_plot(args.folder, args.output)
    except measure.ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
