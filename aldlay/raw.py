"""Reader for ngspice raw files, binary or ASCII, with every plot that a file holds in order, and a
trapezoidal integral over a time window."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf)", re.IGNORECASE)


class RawError(ValueError):
    pass


@dataclass
class Plot:
    path: Path
    index: int  # 1 for the first plot in the file
    title: str
    name: str
    flags: str
    names: tuple  # in file order, the scale first
    vectors: dict  # name to float64 array

    @property
    def points(self):
        return len(self.vectors[self.names[0]])

    def vector(self, name):
        for key in self.names:
            if key.lower() == name.lower():
                return self.vectors[key]
        raise RawError(f"{self.path}: plot {self.index} ({self.name}) holds no vector {name}")


def integral(time, values, start, stop):
    """Trapezoidal integral of values over time from start to stop. Each end that falls between two
    points takes the value interpolated linearly there, so the window need not lie on points."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise RawError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2:
        raise RawError(f"{len(time)} points are too few to integrate")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RawError("time or values hold a number that is not finite")
    if np.any(np.diff(time) < 0):
        raise RawError("time runs backwards")
    if not start < stop:
        raise RawError(f"the window {start:.9g} to {stop:.9g} s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise RawError(f"the window {start:.9g} to {stop:.9g} s is not covered by the data, "
                       f"which runs from {time[0]:.9g} to {time[-1]:.9g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edge(time, values, start)], values[inside], [edge(time, values, stop)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def edge(time, values, moment):
    """values at moment, from the last point at or before it and the first point after it"""
    before = int(np.searchsorted(time, moment, side="right")) - 1
    if time[before] == moment or before == len(time) - 1:
        return float(values[before])
    fraction = (moment - time[before]) / (time[before + 1] - time[before])
    return float(values[before] + fraction * (values[before + 1] - values[before]))


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    if not data:
        raise RawError(f"{path}: the raw file is empty")

    reader = Reader(path, data)
    plots = []
    while reader.skip_blank():
        plots.append(reader.plot(len(plots) + 1))
    if not plots:
        raise RawError(f"{path}: the raw file holds no plot")
    return plots


class Reader:
    def __init__(self, path, data):
        self.path, self.data, self.position = path, data, 0

    def fail(self, index, message):
        raise RawError(f"{self.path}: plot {index}: {message}")

    def skip_blank(self):
        while self.position < len(self.data) and self.data[self.position:self.position + 1].isspace():
            self.position += 1
        return self.position < len(self.data)

    def line(self, index):
        """The next line as text, or None at the end of the file"""
        if self.position >= len(self.data):
            return None
        end = self.data.find(b"\n", self.position)
        end = len(self.data) if end < 0 else end
        raw, self.position = self.data[self.position:end], end + 1
        try:
            return raw.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            self.fail(index, f"header line is not text: {raw[:40]!r}")

    def plot(self, index):
        header = {}
        while True:
            line = self.line(index)
            if line is None:
                self.fail(index, "the file ends inside the header")
            if not line.strip():
                continue
            key, colon, value = line.partition(":")
            key = key.strip()
            if not colon:
                self.fail(index, f"garbled header line: {line!r}")
            if key == "Variables":
                break
            if key in ("Binary", "Values"):
                self.fail(index, "the data starts before the variables table")
            header[key] = value.strip()

        for key in REQUIRED:
            if key not in header:
                self.fail(index, f"the header has no '{key}' line")
        count = self.count(index, header, "No. Variables")
        points = self.count(index, header, "No. Points")
        flags = header["Flags"].lower().split()
        if "complex" in flags:
            self.fail(index, "complex plots are not read")
        if "real" not in flags:
            self.fail(index, f"unknown flags {header['Flags']!r}")

        # variables table
        names = []
        for row in range(count):
            line = self.line(index)
            fields = line.split() if line is not None else []
            if len(fields) < 3 or fields[0] != str(row):
                self.fail(index, f"variables row {row} of {count} is missing or garbled: {line!r}")
            if fields[1].lower() in (name.lower() for name in names):
                self.fail(index, f"vector {fields[1]} is listed twice")
            names.append(fields[1])

        marker = self.line(index)
        if marker is None or marker.strip() not in ("Binary:", "Values:"):
            self.fail(index, f"expected Binary: or Values: after {count} variables, found {marker!r}")
        if marker.strip() == "Binary:":
            values = self.binary(index, count, points)
        else:
            values = self.ascii(index, names, points)
        vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
        return Plot(self.path, index, header["Title"], header["Plotname"], header["Flags"], tuple(names), vectors)

    def count(self, index, header, key):
        try:
            value = int(header[key])
        except ValueError:
            value = 0
        if value < 1:
            self.fail(index, f"'{key}' is not a positive integer: {header[key]!r}")
        return value

    def binary(self, index, count, points):
        size = 8 * count * points
        chunk = self.data[self.position:self.position + size]
        if len(chunk) < size:
            self.fail(index, f"data cut short: {len(chunk) // 8} of {count * points} values")
        self.position += size
        return np.frombuffer(chunk, dtype="<f8").reshape(points, count)

    def ascii(self, index, names, points):
        """Each point is its index and then one value per variable, whitespace apart."""
        values = np.empty((points, len(names)))
        for point in range(points):
            row = []
            while len(row) <= len(names):
                line = self.line(index)
                if line is None or ":" in line:
                    self.fail(index, f"data cut short at point {point} of {points}")
                row += line.split()
                if row and row[0] != str(point):
                    self.fail(index, f"point {point} starts with {row[0]!r} in place of its index")
            if len(row) > len(names) + 1:
                self.fail(index, f"point {point} holds more than {len(names)} values")
            for column, token in enumerate(row[1:]):
                if not NUMBER.fullmatch(token):
                    self.fail(index, f"value {token!r} of {names[column]} at point {point} is not a number")
                values[point, column] = float(token)
        return values
