# gm/ID tables

import csv
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
}
LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
SECTIONS = ("tt", "fs", "sf")
WIDTH = 10.0
VDS = 0.6
TEMPERATURE = 27.0
VGS_STEP = 0.005
VGS_MAX = 1.8
SUMMARY_GM_ID = (5.0, 10.0, 15.0, 20.0)
PARALLEL_RUNS = 2


def table_name(device, length, section):
    return f"{device}_L{length:g}_{section}.npz"


def instance_name(device, index):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def write_deck(device, section, lengths, data_file):
    sign = 1.0 if DEVICES[device] == "n" else -1.0
    diffusion = 0.29
    area = diffusion * WIDTH
    perimeter = 2 * (WIDTH + diffusion)
    lines = [
        f"* gm/ID sweep {device} {section}",
        f".lib {LIBRARY} {section}",
        ".option gmin=1e-15 abstol=1e-18",
        f".temp {TEMPERATURE:g}",
        f"vd d 0 {sign * VDS:g}",
        "vg g 0 0",
    ]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"vm{index} d d{index} 0")
        lines.append(
            f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )
        device_path = instance_name(device, index)
        vectors.append(f"vm{index}#branch")
        vectors += [f"@{device_path}[{name}]" for name in ("gm", "gds", "cgg")]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, section, lengths, work_dir):
    data_file = work_dir / f"{device}_{section}.dat"
    deck_file = work_dir / f"{device}_{section}.spice"
    deck_file.write_text(write_deck(device, section, lengths, data_file))
    result = subprocess.run(
        ["ngspice", "-b", str(deck_file)],
        capture_output=True,
        text=True,
        timeout=300,
    )
    if result.returncode != 0 or not data_file.exists():
        raise RuntimeError(
            f"ngspice failed on {device} {section}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
        )
    data = np.loadtxt(data_file)
    columns_per_length = 4
    expected = 1 + columns_per_length * len(lengths)
    if data.ndim != 2 or data.shape[1] != expected:
        raise RuntimeError(f"{data_file}: expected {expected} columns, found {data.shape}")
    # store magnitudes, so PMOS tables read like NMOS ones
    tables = {}
    vgs = np.abs(data[:, 0])
    for index, length in enumerate(lengths):
        start = 1 + columns_per_length * index
        drain_current, gm, gds, cgg = (np.abs(data[:, start + k]) for k in range(4))
        tables[length] = {
            "vgs": vgs,
            "id_w": drain_current / WIDTH,
            "gm_id": gm / drain_current,
            "gm_gds": gm / gds,
            "ft": gm / (2 * np.pi * cgg),
            "id": drain_current,
            "gm": gm,
            "gds": gds,
            "cgg": cgg,
        }
    return tables


def monotonic_branch(table):
    """Return the part of the sweep above the gm/ID peak, where gm/ID falls with VGS."""
    gm_id = table["gm_id"]
    peak = int(np.argmax(gm_id))
    keep = np.arange(peak, len(gm_id))
    falling = np.concatenate(([True], np.diff(gm_id[keep]) < 0))
    end = len(keep) if falling.all() else int(np.argmin(falling))
    return keep[:end]


def load_table(device, length, section="tt", table_dir=None):
    path = Path(table_dir or TABLE_DIR) / table_name(device, length, section)
    if not path.exists():
        raise FileNotFoundError(f"no gm/ID table {path}; run python3 -m phalanxpad.gmid first")
    with np.load(path) as stored:
        return {key: stored[key] for key in stored.files}


def lookup(device, length, gm_id, quantity="id_w", section="tt", table_dir=None):
    """Interpolate current density (A/um) or |VGS| (V) at a given gm/ID."""
    table = load_table(device, length, section, table_dir)
    if quantity not in table:
        raise KeyError(f"unknown quantity {quantity}")
    branch = monotonic_branch(table)
    x = table["gm_id"][branch][::-1]
    y = table[quantity][branch][::-1]
    if quantity == "id_w":
        interpolate = interp1d(x, np.log(y), kind="cubic")
        return float(np.exp(interpolate(gm_id)))
    return float(interp1d(x, y, kind="cubic")(gm_id))


def summary_rows(device, section, length, table):
    branch = monotonic_branch(table)
    low, high = table["gm_id"][branch].min(), table["gm_id"][branch].max()
    rows = []
    for target in SUMMARY_GM_ID:
        if not low <= target <= high:
            continue
        x = table["gm_id"][branch][::-1]
        row = {"device": device, "section": section, "length_um": length, "gm_id": target}
        row["id_w_ua_per_um"] = 1e6 * np.exp(interp1d(x, np.log(table["id_w"][branch][::-1]))(target))
        for key in ("vgs", "gm_gds", "ft"):
            row[key] = float(interp1d(x, table[key][branch][::-1])(target))
        rows.append(row)
    return rows


def main():
    if not LIBRARY.is_file():
        sys.exit(f"gm/ID: no model library at {LIBRARY}; set PDK_ROOT to the folder that holds sky130A")
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    jobs = [(device, section) for device in DEVICES for section in SECTIONS]
    print(f"gm/ID: {len(jobs)} sweeps, W = {WIDTH:g} um, |VDS| = {VDS:g} V, {TEMPERATURE:g} C")
    start = time.time()
    rows = []
    with tempfile.TemporaryDirectory() as work, ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        work_dir = Path(work)
        futures = {job: pool.submit(run_sweep, *job, LENGTHS, work_dir) for job in jobs}
        for (device, section), future in futures.items():
            tables = future.result()
            for length, table in tables.items():
                np.savez(
                    TABLE_DIR / table_name(device, length, section),
                    device=device,
                    section=section,
                    length=length,
                    width=WIDTH,
                    vds=VDS,
                    temperature=TEMPERATURE,
                    **table,
                )
                rows += summary_rows(device, section, length, table)
            print(f"  {device:14s} {section}: {len(tables)} lengths, {time.time() - start:5.1f} s")
    summary = TABLE_DIR / "summary.csv"
    with summary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})
    print(f"gm/ID: wrote {len(jobs) * len(LENGTHS)} tables and {summary} in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
