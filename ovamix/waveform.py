from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


@dataclass
class Waveform:
    path: Path
    names: list[str]
    columns: dict[str, np.ndarray]

    @property
    def scale(self) -> np.ndarray:
        return self.columns[self.names[0]]

    def _column(self, name: str) -> np.ndarray:
        if name not in self.columns:
            raise MeasurementError(f"{self.path.name}: missing column {name}")
        return self.columns[name]

    def real(self, name: str) -> np.ndarray:
        data = self._column(name)
        if np.iscomplexobj(data):
            raise MeasurementError(f"{self.path.name}: column {name} is complex, expected real")
        return data

    def complex(self, name: str) -> np.ndarray:
        data = self._column(name)
        if not np.iscomplexobj(data):
            raise MeasurementError(f"{self.path.name}: column {name} is real, expected a complex pair")
        return data


def read_wrdata(path, scale: str) -> Waveform:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty")

    # ngspice ends every row with a line end, so a missing one is a cut file
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: truncated in its last row")
    lines = text[:-1].split("\n")

    # header
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: header must start with {scale}, found {lines[0].strip()[:40]!r}")
    groups = _column_groups(path, names)
    if len(groups[0][1]) != 1:
        raise MeasurementError(f"{path}: scale {scale} is complex")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows")
    width = len(names)
    for number, row in enumerate(rows, start=2):
        count = len(row.split())
        if count != width:
            raise MeasurementError(f"{path}: line {number} has {count} of {width} values")

    try:
        table = np.array(" ".join(rows).split(), dtype=float).reshape(len(rows), width)
    except ValueError:
        raise MeasurementError(f"{path}: line {_first_bad_line(rows)} is not numeric") from None
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise MeasurementError(f"{path}: line {np.argmin(finite) + 2} holds a non-finite value")

    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        raise MeasurementError(f"{path}: {scale} not increasing at line {np.argmax(steps <= 0) + 3}")

    columns = {}
    for name, indices in groups:
        if len(indices) == 1:
            columns[name] = table[:, indices[0]]
        else:
            columns[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
    return Waveform(path, [name for name, _ in groups], columns)


def _column_groups(path: Path, names: list[str]) -> list[tuple[str, list[int]]]:
    groups = []
    for index, name in enumerate(names):
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(index)
        elif any(name == seen for seen, _ in groups):
            raise MeasurementError(f"{path}: column {name} repeated in the header")
        else:
            groups.append((name, [index]))
    return groups


def _first_bad_line(rows: list[str]) -> int:
    for number, row in enumerate(rows, start=2):
        try:
            [float(field) for field in row.split()]
        except ValueError:
            return number
    return 0


def write_wrdata(path, columns: dict[str, np.ndarray]):
    names = []
    fields = []
    for name, data in columns.items():
        data = np.asarray(data)
        if np.iscomplexobj(data):
            names += [name, name]
            fields += [data.real, data.imag]
        else:
            names.append(name)
            fields.append(data)
    table = np.column_stack(fields)

    header = "".join(f" {name:<15}" for name in names)
    body = "\n".join("".join(f"{value: .8e} " for value in row) for row in table)
    Path(path).write_text(header + "\n" + body + "\n")
