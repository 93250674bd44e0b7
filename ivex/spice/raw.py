from __future__ import annotations

import os
from dataclasses import dataclass

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: list[str]
    names: list[str]  # file order
    types: list[str]
    n_points: int
    vectors: dict[str, np.ndarray]
    date: str = ""
    dimensions: tuple[int, ...] | None = None

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def vector(self, name: str) -> np.ndarray:
        if name in self.vectors:
            return self.vectors[name]

        matches = [known for known in self.names if known.casefold() == name.casefold()]
        if len(matches) == 1:
            return self.vectors[matches[0]]
        if matches:
            raise KeyError(f"{name!r} matches {matches} in plot {self.plotname!r}, which differ only in case")
        raise KeyError(f"{name!r} is not in plot {self.plotname!r}; its names are {self.names}")


# HEADER KEYS
_SINGLE_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions"}
_REPEATED_KEYS = {"command", "option"}
_DATA_KEYS = {"binary", "values"}


def read_raw(path: str | os.PathLike) -> list[Plot]:
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror or error})") from None

    if not data:
        raise RawError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _next_line(path: str, data: bytes, position: int, where: str, last_open: bool = False) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        if not last_open:
            raise RawError(f"{path}: file ends inside {where} (offset {position} of {len(data)} bytes)")
        end = len(data)
    try:
        line = data[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"{path}: bytes at offset {position} in {where} are not a text line") from None
    return line.rstrip("\r"), min(end + 1, len(data))


def _read_plot(path: str, data: bytes, position: int, number: int) -> tuple[Plot, int]:
    where = f"the header of plot {number}"
    start = position

    # TITLE LINE
    if data[start:start + 6].lower() != b"title:":
        if number == 1:
            raise RawError(f"{path}: file does not begin with a Title: line")
        raise RawError(
            f"{path}: the {len(data) - start} bytes after plot {number - 1} (from offset {start}) "
            f"are not a plot header"
        )
    line, position = _next_line(path, data, position, where, last_open=True)
    value = line.partition(":")[2]
    header: dict[str, str] = {"title": value.strip()}
    names: list[str] = []
    types: list[str] = []

    # HEADER LINES
    while True:
        line, position = _next_line(path, data, position, where)
        key, colon, value = line.partition(":")
        key = " ".join(key.lower().split())
        value = value.strip()
        if not colon:
            raise RawError(f"{path}: plot {number} header line {line!r} does not parse")
        if key in _REPEATED_KEYS:
            continue
        if key in _SINGLE_KEYS:
            if key in header:
                raise RawError(f"{path}: plot {number} repeats the {key!r} line ({line!r})")
            header[key] = value
            continue
        if key == "variables":
            if value or "variables" in header:
                raise RawError(f"{path}: plot {number} header line {line!r} does not parse")
            names, types, position = _read_variables(path, data, position, number, header)
            continue
        if key in _DATA_KEYS:
            if value:
                raise RawError(f"{path}: plot {number} header line {line!r} does not parse")
            section = key
            break
        raise RawError(f"{path}: plot {number} header line {line!r} has an unknown key")

    if "variables" not in header:
        raise RawError(f"{path}: plot {number} reaches {section.capitalize()}: without a Variables: section")
    plotname = header.get("plotname")
    if plotname is None:
        raise RawError(f"{path}: plot {number} has no Plotname: line")
    flags = _parse_flags(path, number, header)
    n_points = _parse_count(path, number, header, "no. points", minimum=0)
    dimensions = _parse_dimensions(path, number, header, n_points)
    is_complex = "complex" in flags

    # DATA
    if section == "binary":
        columns, position = _read_binary(path, data, position, number, plotname, len(names), n_points, is_complex)
    else:
        columns, position = _read_ascii(path, data, position, number, plotname, len(names), n_points, is_complex)

    plot = Plot(
        title=header["title"],
        plotname=plotname,
        flags=flags,
        names=names,
        types=types,
        n_points=n_points,
        vectors=dict(zip(names, columns)),
        date=header.get("date", ""),
        dimensions=dimensions,
    )
    return plot, position


def _parse_count(path: str, number: int, header: dict[str, str], key: str, minimum: int) -> int:
    if key not in header:
        raise RawError(f"{path}: plot {number} has no {key.title()}: line")
    text = header[key]
    try:
        count = int(text)
    except ValueError:
        raise RawError(f"{path}: plot {number} {key.title()}: value {text!r} is not an integer") from None
    if count < minimum:
        raise RawError(f"{path}: plot {number} {key.title()}: value {count} is below {minimum}")
    return count


def _parse_flags(path: str, number: int, header: dict[str, str]) -> list[str]:
    if "flags" not in header:
        raise RawError(f"{path}: plot {number} has no Flags: line")
    flags = header["flags"].split()
    words = [flag.lower() for flag in flags]

    for word in words:
        if word == "unpadded":
            # Vectors of an unpadded plot have lengths that the file does not record.
            raise RawError(f"{path}: plot {number} is unpadded (written with nopadding set), which is not supported")
        if word not in ("real", "complex", "padded"):
            raise RawError(f"{path}: plot {number} has an unknown flag {word!r} in 'Flags: {header['flags']}'")
    if words.count("real") + words.count("complex") != 1:
        raise RawError(f"{path}: plot {number} 'Flags: {header['flags']}' must name exactly one of real or complex")
    return flags


def _parse_dimensions(path: str, number: int, header: dict[str, str], n_points: int) -> tuple[int, ...] | None:
    if "dimensions" not in header:
        return None
    text = header["dimensions"]
    try:
        dimensions = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise RawError(f"{path}: plot {number} Dimensions: value {text!r} does not parse") from None
    if int(np.prod(dimensions)) != n_points:
        raise RawError(f"{path}: plot {number} Dimensions: {text} do not multiply to {n_points} points")
    return dimensions


def _read_variables(
    path: str, data: bytes, position: int, number: int, header: dict[str, str]
) -> tuple[list[str], list[str], int]:
    if "no. variables" not in header:
        raise RawError(f"{path}: plot {number} Variables: comes before No. Variables:")
    count = _parse_count(path, number, header, "no. variables", minimum=1)
    header["variables"] = ""

    names: list[str] = []
    types: list[str] = []
    for index in range(count):
        line, position = _next_line(path, data, position, f"the variable list of plot {number}")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(
                f"{path}: plot {number} variable line {line!r} does not parse "
                f"(expected index {index} of {count}, a name and a type)"
            )
        name = fields[1]
        if name in names:
            raise RawError(
                f"{path}: plot {number} names {name!r} twice (variables {names.index(name)} and {index})"
            )
        names.append(name)
        types.append(fields[2])  # grid=, dims= and the like are dropped
    return names, types, position


def _read_binary(
    path: str,
    data: bytes,
    position: int,
    number: int,
    plotname: str,
    n_variables: int,
    n_points: int,
    is_complex: bool,
) -> tuple[list[np.ndarray], int]:
    dtype = np.dtype("<c16" if is_complex else "<f8")
    row_bytes = n_variables * dtype.itemsize
    needed = n_points * row_bytes
    available = len(data) - position
    if available < needed:
        raise RawError(
            f"{path}: file ends early in plot {number} ({plotname}) with {available // row_bytes} "
            f"of {n_points} points ({available} of {needed} data bytes)"
        )

    table = np.frombuffer(data, dtype=dtype, count=n_points * n_variables, offset=position)
    table = table.reshape(n_points, n_variables)
    native = np.complex128 if is_complex else np.float64
    columns = [table[:, index].astype(native) for index in range(n_variables)]
    return columns, position + needed


def _read_ascii(
    path: str,
    data: bytes,
    position: int,
    number: int,
    plotname: str,
    n_variables: int,
    n_points: int,
    is_complex: bool,
) -> tuple[list[np.ndarray], int]:
    columns = np.zeros((n_variables, n_points), dtype=np.complex128 if is_complex else np.float64)
    where = f"the values of plot {number}"
    tokens: list[str] = []
    point = 0

    # Each point is its index and then one value per variable, in any layout of whitespace.
    while point < n_points:
        if position >= len(data) or data.startswith(b"Title:", position):
            raise RawError(
                f"{path}: file ends early in plot {number} ({plotname}) with {point} of {n_points} points"
            )
        line, position = _next_line(path, data, position, where, last_open=True)
        tokens.extend(line.split())
        while len(tokens) >= n_variables + 1 and point < n_points:
            index, *values = tokens[: n_variables + 1]
            del tokens[: n_variables + 1]
            if index != str(point):
                raise RawError(f"{path}: plot {number} point {point} is labelled {index!r}")
            for variable, text in enumerate(values):
                columns[variable, point] = _parse_value(path, number, point, text, is_complex)
            point += 1
    if tokens:
        raise RawError(f"{path}: plot {number} has stray values {tokens[:4]} after its last point")

    # blank lines between plots
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return list(columns), position


def _parse_value(path: str, number: int, point: int, text: str, is_complex: bool) -> complex | float:
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: plot {number} point {point} value {text!r} does not parse") from None
