# Numbers from simulator files

import os
import re

import numpy as np


class ExtractionError(Exception):
    pass


SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def spice_number(word):
    """A SPICE value such as 1g, 1n or 4.7meg."""
    match = SPICE_NUMBER.fullmatch(str(word).strip().lower())
    if not match:
        raise ExtractionError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SPICE_SUFFIXES.get(match[2], 1.0)


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such waveform file")
    header, rows = None, []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if header is None:
                header = [word.lower() for word in words]
                continue
            if len(words) != len(header):
                raise ExtractionError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ExtractionError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if header is None or len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ExtractionError(f"{path}: a value is not finite")
    table = dict(zip(header, data.T))
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise ExtractionError(f"{path}: no column {', '.join(missing)} (found {', '.join(header)})")
    return {name: table[name.lower()] for name in columns}
