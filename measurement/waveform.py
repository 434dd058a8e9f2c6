"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


class Waveforms:
    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        if self.time.size < 2:
            raise MeasurementError("a waveform needs at least two time points")
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError("time does not increase monotonically")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise MeasurementError(f"column {name} has {values.size} points, time has {self.time.size}")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(f"no column {name} (have {', '.join(self.columns)})")
        return self.columns[key]

    def names(self):
        return list(self.columns)


def read_wrdata(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0].split()
    if len(header) < 2 or header[0].lower() != "time":
        raise MeasurementError(f"{path}: the first line must name time and the vectors")
    names = [name.lower() for name in header[1:]]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    waves = Waveforms(data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)})
    for name in required:
        waves[name]
    return waves
