# Model over temperature and mismatch

import argparse
import json
import sys
from datetime import date
from pathlib import Path

import numpy as np

from phalanxpad import model, plots

DRAWS = 10000
DRAW_SEED = 7
LIMIT_FA = 2000.0
YIELD_TEMP_C = 85.0
# the specification's bound on the offset sigma, in mV
SPEC_OFFSET_SIGMA_MV = 2.5


def _parameter_files(folder):
    paths = sorted(Path(folder).glob("*/model_parameters.json"))
    if not paths:
        raise model.ModelError(f"{folder}: no model_parameters.json under it; run the model bench first")
    return paths


def _figures(path):
    content = json.loads(Path(path).read_text())
    if "figures" not in content:
        raise model.ModelError(f"{path}: no figures")
    return content["figures"]


def paired(folder):
    """The model against the transistors over one mismatch run, sample by sample."""
    runs = [(model.load_parameters(path)[0], _figures(path)) for path in _parameter_files(folder)]
    temperatures = {temp_c for temp_c, _ in runs}
    if len(temperatures) != 1:
        raise model.ModelError(f"{folder}: the mismatch run holds several temperatures {sorted(temperatures)}")
    figures = {key: np.array([run[key] for _, run in runs]) for key in runs[0][1]}
    result = {"corner": "tt", "temp_c": temperatures.pop(), "samples": len(runs),
              "model_mean_fa": float(figures["mean_fa"].mean()),
              "spice_mean_fa": float(figures["spice_mean_fa"].mean()),
              "model_offset_part_fa": float(figures["offset_part_fa"].mean()),
              "spice_offset_part_fa": float(figures["spice_offset_part_fa"].mean())}
    result["agreement_pct"] = abs(result["model_mean_fa"] / result["spice_mean_fa"] - 1) * 100
    result["offset_agreement_pct"] = abs(result["model_offset_part_fa"] / result["spice_offset_part_fa"] - 1) * 100
    if len(runs) < 2:
        raise model.ModelError(f"{folder}: one sample gives no spread of the offset")
    offset_sigma_mv = float(figures["offset_mv"].std(ddof=1))
    return result, offset_sigma_mv


def over_draws(temp_c, junctions, tracking, deltas_v):
    """Mean and largest |I| over the range for each drawn offset, in fA."""
    source, offset = tracking
    currents = model.pad_current(junctions, offset[None, :] + deltas_v[:, None], temp_c)
    inside = model.in_range(source)
    magnitude = np.abs(currents[:, inside]) * model.FEMTO
    return magnitude.mean(axis=1), magnitude.max(axis=1)


def by_junction(temp_c, junctions, tracking):
    """Mean |I| of each junction group at the nominal offset, in fA."""
    source, offset = tracking
    return {name: model.mean_magnitude(source, junction.pad_current(offset, temp_c))
            for name, junction in junctions.items()}


def offset_draws(offset_sigma_mv):
    """The model's offset draws about the nominal tracking error, in V, from a fixed seed."""
    if not np.isfinite(offset_sigma_mv) or offset_sigma_mv <= 0:
        raise model.ModelError(f"an offset sigma of {offset_sigma_mv} mV draws nothing: give a positive figure")
    return np.random.default_rng(DRAW_SEED).normal(0.0, offset_sigma_mv * 1e-3, DRAWS)


def leakage_yield(path, offset_sigma_mv):
    """Percentage of offset draws whose largest |I| over the range meets the limit, from one parameter file."""
    temp_c, junctions, tracking = model.load_parameters(path)
    _, largest = over_draws(temp_c, junctions, tracking, offset_draws(offset_sigma_mv))
    return float(np.mean(largest <= LIMIT_FA) * 100)


def temperature_sweep(folder, offset_sigma_mv):
    deltas_v = offset_draws(offset_sigma_mv)
    rows = []
    for path in _parameter_files(folder):
        temp_c, junctions, tracking = model.load_parameters(path)
        means, largest = over_draws(temp_c, junctions, tracking, deltas_v)
        spice = _figures(path)
        rows.append({"temp_c": temp_c, "mean_fa": float(np.mean(means)),
                     "max_fa_median": float(np.median(largest)), "max_fa_p99": float(np.percentile(largest, 99)),
                     "spice_mean_fa": spice["spice_mean_fa"], "transport_fa": spice["transport_fa"],
                     "by_junction_fa": by_junction(temp_c, junctions, tracking),
                     "yield_pct": float(np.mean(largest <= LIMIT_FA) * 100), "path": str(path)})
    return sorted(rows, key=lambda row: row["temp_c"])


def corner_noise(model_folder, values_csv):
    """The model's noise at each corner beside the noise bench's, and the model's spectrum of each."""
    import csv

    bench = {}
    with open(values_csv) as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "noise":
                bench[row["where"]] = float(row["value"])
    rows, spectra = [], {}
    for path in _parameter_files(model_folder):
        corner = path.parent.name
        figures = _figures(path)
        if corner not in bench:
            raise model.ModelError(f"{values_csv}: no noise figure at {corner}")
        rows.append({"corner": corner, "model_uvrms": figures["noise_model_uvrms"], "bench_uvrms": bench[corner],
                     "terms_uvrms": json.loads(path.read_text())["noise"]["rms_uv"]})
        spectra[corner] = np.loadtxt(path.parent / "noise_model.txt", skiprows=1)
    missing = sorted(set(bench) - {row["corner"] for row in rows})
    if missing:
        raise model.ModelError(f"{model_folder}: no model run at {', '.join(missing)}")
    return rows, spectra


def noise_plot(spectra, corner, output):
    _, figure, axes = plots.new_axes()
    data = spectra[corner]
    frequency = data[:, 0]
    for index, term in enumerate(list(model.TERMS) + ["total"], start=1):
        style = {"linewidth": 2, "color": "black"} if term == "total" else plots.styled(index - 1)
        axes.loglog(frequency, np.sqrt(data[:, index]) * 1e9, label=term.replace("_", " "), **style)
    axes.axvspan(*model.BAND_HZ, color="grey", alpha=0.08)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(f"Input noise by term from the model, {corner}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def temperature_plot(rows, output):
    _, figure, axes = plots.new_axes()
    temps = [row["temp_c"] for row in rows]
    axes.semilogy(temps, [row["mean_fa"] for row in rows], marker="o", label="model, mean over draws")
    axes.semilogy(temps, [row["max_fa_p99"] for row in rows], marker="^", label="model, largest |I|, 99th percentile")
    axes.semilogy(temps, [row["spice_mean_fa"] for row in rows], linestyle="none", marker="x", color="black",
                  label="transistors, nominal")
    axes.semilogy(temps, [row["transport_fa"] for row in rows], linestyle=":", color="grey", label="pnp transport")
    # mark each leakage limit at its own temperature only
    for temp_c, limit_fa in plots.LEAKAGE_LIMITS_FA.items():
        axes.plot([temp_c], [limit_fa], linestyle="none", marker="_", markersize=18, markeredgewidth=2, color="red")
        axes.annotate(f"limit at {temp_c} °C", (temp_c, limit_fa), xytext=(-8, 0), textcoords="offset points",
                      ha="right", va="center", fontsize=7, color="red")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("pad leakage (fA)")
    axes.set_title(f"Pad leakage from the model, {DRAWS} offset draws, tt", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leakage from the model over temperature and offset draws.")
    parser.add_argument("temperatures", help="model bench folder of the nominal runs over temperature")
    parser.add_argument("mismatch", help="model bench folder of the mismatch run at 85 C")
    parser.add_argument("corners", help="sim folder of the model and noise benches at the four corners")
    parser.add_argument("--offset-sigma", type=float, required=True,
                        help="offset sigma to draw from, in mV, from the longest mismatch run")
    parser.add_argument("--offset-sigma-run", required=True, help="the run that measured that sigma, for the summary")
    parser.add_argument("--output", default="build/model", help="folder for summary.json and the plots")
    parser.add_argument("--generator", default="make model", help="the command that ran this, for the summary")
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        print(f"reading the mismatch run in {args.mismatch}")
        pairing, paired_sigma_mv = paired(args.mismatch)
        offset_sigma_mv = args.offset_sigma
        print(f"reading the runs over temperature in {args.temperatures}, {DRAWS} offset draws of "
              f"sigma {offset_sigma_mv:.3g} mV ({args.offset_sigma_run}); the paired run's own sigma is "
              f"{paired_sigma_mv:.3g} mV")
        rows = temperature_sweep(args.temperatures, offset_sigma_mv)
        print(f"reading the model and noise benches at the corners in {args.corners}")
        noise, spectra = corner_noise(Path(args.corners) / "model", Path(args.corners) / "values.csv")
    except (model.ModelError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    hot = [row for row in rows if row["temp_c"] == YIELD_TEMP_C]
    if not hot:
        print(f"model: no run at {YIELD_TEMP_C:g} C for the yield", file=sys.stderr)
        return 1
    spec_yield_pct = leakage_yield(hot[0].pop("path"), SPEC_OFFSET_SIGMA_MV)
    for row in rows:
        row.pop("path", None)

    temperature_plot(rows, output / "leakage_temperature.png")
    worst = max(noise, key=lambda row: row["model_uvrms"])["corner"]
    noise_plot(spectra, worst, output / "noise_spectrum.png")
    summary = {
        "generator": "python3 -m phalanxpad.model_report " + " ".join(argv if argv is not None else sys.argv[1:]),
        "run": f"{args.generator}, {date.today().isoformat()}",
        "paired": pairing,
        "temperature": rows,
        "yield": {"temp_c": YIELD_TEMP_C, "limit_fa": LIMIT_FA, "draws": DRAWS, "offset_sigma_mv": offset_sigma_mv,
                  "offset_sigma_run": args.offset_sigma_run, "paired_offset_sigma_mv": paired_sigma_mv,
                  "yield_pct": hot[0]["yield_pct"], "spec_offset_sigma_mv": SPEC_OFFSET_SIGMA_MV,
                  "spec_yield_pct": spec_yield_pct},
        "noise": noise,
        "plots": {"temperature": str(output / "leakage_temperature.png"), "noise": str(output / "noise_spectrum.png")},
    }
    (output / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    # print the model's figures
    print("\nFrom the model (junctions fitted on the forced strings, offset drawn from the mismatch run):")
    print(f"{'temp (C)':>9} {'mean (fA)':>11} {'largest, median':>16} {'largest, p99':>13} {'transistors':>12}")
    for row in rows:
        print(f"{row['temp_c']:9.0f} {row['mean_fa']:11.4g} {row['max_fa_median']:16.4g} {row['max_fa_p99']:13.4g} "
              f"{row['spice_mean_fa']:12.4g}")
    print(f"yield against {LIMIT_FA:g} fA at {YIELD_TEMP_C:g} C over {DRAWS} draws: {hot[0]['yield_pct']:.2f} % at "
          f"sigma {offset_sigma_mv:.3g} mV, {spec_yield_pct:.2f} % at the specification's {SPEC_OFFSET_SIGMA_MV:g} mV")
    print(f"paired with the transistors over {pairing['samples']} samples at {pairing['temp_c']:g} C: model "
          f"{pairing['model_mean_fa']:.4g} fA against {pairing['spice_mean_fa']:.4g} fA "
          f"({pairing['agreement_pct']:.2g} %), offset part {pairing['model_offset_part_fa']:.4g} fA against "
          f"{pairing['spice_offset_part_fa']:.4g} fA ({pairing['offset_agreement_pct']:.2g} %)")
    print("\nInput-referred noise, 0.5 to 100 Hz, the model (block runs at each corner) beside the noise bench:")
    print(f"{'corner':>8} {'model (uVrms)':>14} {'bench (uVrms)':>14}  largest terms of the model")
    for row in noise:
        terms = sorted(model.TERMS, key=lambda term: -row["terms_uvrms"][term])[:2]
        print(f"{row['corner']:>8} {row['model_uvrms']:14.4g} {row['bench_uvrms']:14.4g}  "
              + ", ".join(f"{term} {row['terms_uvrms'][term]:.3g}" for term in terms))
    print(f"wrote {output / 'summary.json'}, {output / 'leakage_temperature.png'} and {output / 'noise_spectrum.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
