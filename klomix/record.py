import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

RECORD_COLUMNS = ("v_if", "v_rf", "i_vcc")

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)(?:\(.*\))?", re.IGNORECASE)
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.#()\[\]:@+-]*")


class ExtractionError(Exception):
    """A record or a request that the extractor refuses to measure."""


@dataclass
class Record:
    time: np.ndarray
    columns: dict = field(default_factory=dict)
    source: str = "<memory>"

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in self.columns.items()}
        _check_record(self)

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise ExtractionError(f"{self.source}: no column {name!r} (has {', '.join(self.columns) or 'none'})") from None

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise ExtractionError(
                f"{self.source}: missing column {', '.join(missing)} (has {', '.join(self.columns) or 'none'})")

    @property
    def span(self):
        return float(self.time[-1] - self.time[0])


def _check_record(record):
    where = record.source
    time = record.time
    if time.ndim != 1 or time.size < 2:
        raise ExtractionError(f"{where}: needs at least two time points, has {time.size}")
    for name, values in record.columns.items():
        if values.shape != time.shape:
            raise ExtractionError(f"{where}: column {name!r} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            row = int(np.flatnonzero(~np.isfinite(values))[0])
            raise ExtractionError(f"{where}: column {name!r} is NaN or inf at time point {row}")
    if not np.all(np.isfinite(time)):
        raise ExtractionError(f"{where}: time is NaN or inf")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ExtractionError(f"{where}: time does not increase at time point {row} ({time[row]:.9e} s)")


def read_record(path, columns=RECORD_COLUMNS, scale="time"):
    """Read a record written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    scale names the first column: time for a transient, frequency for .ac or .noise.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ExtractionError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names or names[0] != scale:
        raise ExtractionError(
            f"{path}: line 1 must be a header starting with {scale!r} (wrdata with wr_vecnames), found {lines[0].strip()[:60]!r}")
    for name in names:
        if not _NAME.fullmatch(name):
            raise ExtractionError(f"{path}: line 1 has {name!r}, which is not a vector name")
    if len(set(names)) != len(names):
        raise ExtractionError(f"{path}: header repeats a column name (is wr_singlescale set?): {' '.join(names)}")
    if len(names) < 2:
        raise ExtractionError(f"{path}: header names no vector besides {scale}")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            what = "blank line" if not fields else f"{len(fields)} fields"
            raise ExtractionError(f"{path}: line {number} has {what}, header has {len(names)} columns")
        for token in fields:
            if NUMBER.fullmatch(token):
                continue
            if _NOT_FINITE.fullmatch(token):
                raise ExtractionError(f"{path}: line {number} holds {token}")
            raise ExtractionError(f"{path}: line {number} has non-numeric field {token!r}")
        rows.append(fields)
    if not rows:
        raise ExtractionError(f"{path}: header but no data")

    table = np.array(rows, dtype=float)
    record = Record(table[:, 0], {name: table[:, i] for i, name in enumerate(names[1:], start=1)}, str(path))
    record.require(columns)
    return record
