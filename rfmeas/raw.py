"""Reader for ngspice raw files, binary and ASCII."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    """One plot of a raw file.

    A name the file lists more than once (PSP devices give two '_flicker' noise vectors) is
    kept once for each listing, stored as name#1, name#2 and so on in file order. A lookup by
    the plain name then raises RawFileError naming the stored ones, because no single vector
    answers it.
    """

    title: str
    name: str
    flags: str
    variables: list[str]
    types: dict[str, str]
    data: dict[str, np.ndarray]
    source: str = ""
    date: str = ""
    command: str = ""
    header: dict[str, str] = field(default_factory=dict)
    repeated: dict[str, list[str]] = field(default_factory=dict)

    @property
    def n_points(self) -> int:
        return len(self.data[self.variables[0]])

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags.lower().split()

    @property
    def scale(self) -> np.ndarray:
        """First vector (time or frequency), always real."""
        return np.real(self.data[self.variables[0]])

    def resolve(self, name: str) -> str:
        """Stored name of a vector, matched as vector() matches it."""
        by_lower = {variable.lower(): variable for variable in self.variables}
        wanted = name.strip().lower()
        node = re.fullmatch(r"v\((.*)\)", wanted)
        alternative = node.group(1) if node else f"v({wanted})"

        for candidate in (wanted, alternative):
            if candidate in by_lower:
                return by_lower[candidate]
            if candidate in self.repeated:
                stored = self.repeated[candidate]
                raise RawFileError(
                    f"{self.source}: vector '{name}' is listed {len(stored)} times in plot "
                    f"'{self.name}'; ask for one of {', '.join(stored)}"
                )

        raise RawFileError(
            f"{self.source}: vector '{name}' not found in plot '{self.name}'; "
            f"it holds {', '.join(self.variables)}"
        )

    def vector(self, name: str) -> np.ndarray:
        return self.data[self.resolve(name)]

    def vector_type(self, name: str) -> str:
        return self.types[self.resolve(name)]


def find_plot(plots: list[Plot], prefix: str) -> Plot:
    """Last plot whose plotname starts with prefix, ignoring case."""
    matches = [plot for plot in plots if plot.name.lower().startswith(prefix.lower())]
    if not matches:
        names = ", ".join(repr(plot.name) for plot in plots) or "none"
        source = plots[0].source if plots else "raw file"
        raise RawFileError(f"{source}: no plot named '{prefix}...'; plots are {names}")
    return matches[-1]


def read_raw(path) -> list[Plot]:
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not blob.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)

        # Blank lines between ASCII plots
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" ", b"\t"):
            offset += 1
    return plots


_HEADER_START = (b"Title:", b"Plotname:")


def _read_plot(blob: bytes, offset: int, path: Path) -> tuple[Plot, int]:
    header, listing, data_format, offset = _read_header(blob, offset, path)

    try:
        n_variables = int(header["no. variables"])
        n_points = int(header["no. points"])
    except KeyError as error:
        raise RawFileError(f"{path}: plot header lacks '{error.args[0]}'") from error
    except ValueError as error:
        raise RawFileError(f"{path}: bad count in plot header ({error})") from error
    if "plotname" not in header:
        raise RawFileError(f"{path}: plot header lacks 'Plotname'")

    name = header["plotname"]
    if n_variables < 1 or len(listing) != n_variables:
        raise RawFileError(
            f"{path}: plot '{name}' declares {n_variables} variables but lists {len(listing)}"
        )
    variables, repeated = _number_repeats([variable for variable, _ in listing], path, name)
    types = {variable: kind for variable, (_, kind) in zip(variables, listing)}
    if n_points < 1:
        raise RawFileError(f"{path}: plot '{name}' declares no points (unfinished run?)")

    flags = header.get("flags", "real")
    is_complex = "complex" in flags.lower().split()

    if data_format == "binary":
        table, offset = _read_binary(blob, offset, n_points, n_variables, is_complex, name, path)
    else:
        table, offset = _read_ascii(blob, offset, n_points, n_variables, is_complex, name, path)

    plot = Plot(
        title=header.get("title", ""),
        name=name,
        flags=flags,
        variables=variables,
        types=types,
        data={variable: table[:, column].copy() for column, variable in enumerate(variables)},
        source=str(path),
        date=header.get("date", ""),
        command=header.get("command", ""),
        header=header,
        repeated=repeated,
    )
    return plot, offset


def _number_repeats(names, path, plot_name):
    counts = {}
    for variable in names:
        counts[variable.lower()] = counts.get(variable.lower(), 0) + 1
    if counts[names[0].lower()] > 1:
        raise RawFileError(f"{path}: plot '{plot_name}' lists its scale '{names[0]}' twice")

    stored = []
    repeated: dict[str, list[str]] = {}
    for variable in names:
        if counts[variable.lower()] == 1:
            stored.append(variable)
            continue
        numbered = repeated.setdefault(variable.lower(), [])
        numbered.append(f"{variable}#{len(numbered) + 1}")
        stored.append(numbered[-1])

    if len({variable.lower() for variable in stored}) != len(stored):
        raise RawFileError(f"{path}: plot '{plot_name}' lists a numbered name that clashes with a repeat")
    return stored, repeated


def _read_header(blob: bytes, offset: int, path: Path):
    header: dict[str, str] = {}
    listing: list[tuple[str, str]] = []
    in_variables = False

    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            where = f"plot '{header['plotname']}'" if "plotname" in header else "plot header"
            raise RawFileError(f"{path}: {where} ends before its data (header without data)")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1

        if in_variables and line[:1] in (" ", "\t"):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(listing):
                raise RawFileError(f"{path}: cannot parse variable line '{line.strip()}'")
            listing.append((fields[1], fields[2]))
            continue
        in_variables = False

        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: cannot parse header line '{line[:60]}'")
        key = key.strip().lower()

        if key in ("binary", "values"):
            return header, listing, key, offset
        if key == "variables":
            in_variables = True
            continue
        header[key] = value.strip()


def _read_binary(blob, offset, n_points, n_variables, is_complex, name, path):
    width = 2 if is_complex else 1
    n_values = n_points * n_variables * width
    available = len(blob) - offset
    needed = n_values * 8
    if available == 0:
        raise RawFileError(f"{path}: plot '{name}' has a header but no data (header without data)")
    if available < needed:
        point_bytes = n_variables * width * 8
        whole, partial = divmod(available, point_bytes)
        detail = f"{whole} whole points" + (f" and {partial} bytes of a partial point" if partial else "")
        raise RawFileError(
            f"{path}: plot '{name}' is truncated: declares {n_points} points, holds {detail}"
        )

    values = np.frombuffer(blob, dtype="<f8", count=n_values, offset=offset)
    offset += needed
    if offset < len(blob) and not blob.startswith(_HEADER_START, offset):
        raise RawFileError(
            f"{path}: plot '{name}' is followed by {len(blob) - offset} bytes that are not a plot "
            f"header; 'No. Points: {n_points}' disagrees with the data"
        )

    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(n_points, n_variables), offset


def _read_ascii(blob, offset, n_points, n_variables, is_complex, name, path):
    # Data lines start with white space; the next plot header does not
    start = offset
    while offset < len(blob):
        end = blob.find(b"\n", offset)
        end = len(blob) if end < 0 else end + 1
        line = blob[offset:end]
        if line.strip() and line[:1] not in (b" ", b"\t"):
            break
        offset = end

    tokens = blob[start:offset].decode("latin-1").split()
    if not tokens:
        raise RawFileError(f"{path}: plot '{name}' has a header but no data (header without data)")

    per_point = n_variables + 1
    whole, partial = divmod(len(tokens), per_point)
    if whole < n_points or (whole == n_points and partial):
        detail = f"{whole} whole points" + (" and a partial point" if partial else "")
        raise RawFileError(
            f"{path}: plot '{name}' is truncated: declares {n_points} points, holds {detail}"
        )
    if len(tokens) > n_points * per_point:
        raise RawFileError(
            f"{path}: plot '{name}' holds more values than its {n_points} declared points"
        )

    dtype = complex if is_complex else float
    table = np.empty((n_points, n_variables), dtype=dtype)
    for point in range(n_points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawFileError(f"{path}: plot '{name}' expected point {point}, found '{row[0]}'")
        try:
            table[point] = [_parse_value(token, is_complex) for token in row[1:]]
        except ValueError as error:
            raise RawFileError(f"{path}: plot '{name}' point {point}: {error}") from error
    return table, offset


def _parse_value(token: str, is_complex: bool):
    if not is_complex:
        return float(token)
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(f"complex value '{token}' lacks its imaginary part")
    return complex(float(real), float(imaginary))
