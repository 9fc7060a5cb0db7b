#!/usr/bin/env python3
# Known-answer block noise cases

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "block_noise"
PREAMP_V = 300e-9
GUARD_V = 1e-6
BASE_CURRENT_A = 1e-12
COLLECTOR_CURRENT_A = -1.002e-12
KF = 5e-11
AF = 1.6


def grid():
    """The points of an ngspice dec 50 sweep from 0.4 to 125 Hz."""
    frequency = 0.4 * 10 ** (np.arange(200) / 50)
    return frequency[frequency <= 125 * (1 + 1e-9)]


def write_density(name, column, density):
    frequency = grid()
    lines = [f" frequency         {column}  "]
    lines += [f" {f:.10e}  {value:.10e} " for f, value in zip(frequency, np.broadcast_to(density, frequency.shape))]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}, {len(frequency)} points")


def main():
    HERE.mkdir(exist_ok=True)

    # flat densities, in V/rtHz, in the layout of ngspice's wrdata
    write_density("preamp_noise.txt", "inoise_spectrum", PREAMP_V)
    write_density("guard_noise.txt", "onoise_spectrum", GUARD_V)

    # operating point of one pnp cell, as ngspice's print writes it
    values = {"base_current": BASE_CURRENT_A, "collector_current": COLLECTOR_CURRENT_A, "kf": KF, "af": AF}
    (HERE / "pnp_op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    print("wrote pnp_op.txt")


if __name__ == "__main__":
    main()
