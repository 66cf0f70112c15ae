"""Reader and writer for ngspice raw files (binary and ascii, real and complex)."""

import os
import re
import time

import numpy as np

from .errors import RawFileError

__all__ = ["RawFileError", "RawPlot", "Vectors", "read_raw", "write_raw"]

# other fields (Title, Date, Command, Option, Dimensions) are kept as text
_FIELD = re.compile(r"[a-z][a-z. ]{0,30}")


class Vectors(dict):
    """Vectors by the names ngspice wrote, looked up without regard to case."""

    def _key(self, name):
        if dict.__contains__(self, name):
            return name
        folded = str(name).casefold()
        for key in self:
            if key.casefold() == folded:
                return key
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise KeyError(name)
        return dict.__getitem__(self, key)

    def __contains__(self, name):
        return self._key(name) is not None

    def get(self, name, default=None):
        key = self._key(name)
        return default if key is None else dict.__getitem__(self, key)


class RawPlot:
    """One plot of a raw file.

    ``vectors`` holds one numpy array per variable, in file order. In a
    complex plot the scale (the first variable, usually ``frequency``) is
    returned as a real array when its imaginary part is zero throughout.
    """

    def __init__(self, path, title, name, flags, types, vectors):
        self.path = path
        self.title = title
        self.name = name
        self.flags = flags
        self.types = types
        self.vectors = vectors

    @property
    def names(self):
        return list(self.vectors)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def __contains__(self, name):
        return name in self.vectors

    def __getitem__(self, name):
        return self.vector(name)

    def vector(self, name):
        if name not in self.vectors:
            raise RawFileError(
                f"{self.path}: no vector {name!r} in plot {self.name!r} "
                f"(it has {', '.join(self.vectors)})"
            )
        return self.vectors[name]

    def __repr__(self):
        return f"RawPlot({self.name!r}, {len(self.vectors)} vectors, {len(self.scale)} points)"


def _header_lines(data, path):
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the Binary: or Values: line")
        line = data[position:end].rstrip(b"\r").decode("latin-1")
        position = end + 1
        yield line, position


def _count(value, field, path):
    try:
        count = int(value.strip())
    except ValueError:
        raise RawFileError(f"{path}: bad {field} line: {value.strip()!r}") from None
    if count < 0:
        raise RawFileError(f"{path}: negative {field}: {count}")
    return count


def _parse_header(data, path):
    header = {}
    variables = []
    lines = _header_lines(data, path)
    for line, position in lines:
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line: {line[:60]!r}")

        if key in ("binary", "values"):
            return header, variables, key, position

        if key == "variables":
            if "no. variables" not in header:
                raise RawFileError(f"{path}: Variables: comes before No. Variables:")
            pending = [value] if value.strip() else []
            while len(variables) < header["no. variables"]:
                if pending:
                    text = pending.pop()
                else:
                    text, position = next(lines)
                fields = text.split()
                if len(fields) < 3 or fields[0] != str(len(variables)):
                    raise RawFileError(
                        f"{path}: garbled line for variable {len(variables)}: {text[:60]!r}"
                    )
                variables.append((fields[1], fields[2]))
            continue

        if key in ("no. variables", "no. points"):
            header[key] = _count(value, line.partition(":")[0].strip(), path)
        elif _FIELD.fullmatch(key):
            header.setdefault(key, value.strip())
        else:
            raise RawFileError(f"{path}: garbled header line: {line[:60]!r}")
    raise RawFileError(f"{path}: header ends before the Binary: or Values: line")


def _parse_ascii(text, rows, columns, is_complex, path):
    tokens = text.split(None, rows * (columns + 1))[: rows * (columns + 1)]
    if len(tokens) < rows * (columns + 1):
        complete = len(tokens) // (columns + 1)
        raise RawFileError(
            f"{path}: truncated, {complete} of {rows} points present"
        )
    table = np.array(tokens, dtype=object).reshape(rows, columns + 1)

    expected = [str(index) for index in range(rows)]
    if list(table[:, 0]) != expected:
        row = next(index for index in range(rows) if table[index, 0] != expected[index])
        raise RawFileError(f"{path}: point {row} has index {table[row, 0]!r}")

    cells = table[:, 1:].ravel()
    try:
        if is_complex:
            pairs = [cell.split(",") for cell in cells]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("a complex value is not written as re,im")
            values = np.array(pairs, dtype=float)
            values = values[:, 0] + 1j * values[:, 1]
        else:
            values = np.array(cells, dtype=float)
    except ValueError as exc:
        raise RawFileError(f"{path}: unparsable number in the Values: section ({exc})") from None
    return values.reshape(rows, columns)


def _parse_binary(data, rows, columns, is_complex, path):
    width = 16 if is_complex else 8
    needed = rows * columns * width
    if len(data) < needed:
        complete = len(data) // (columns * width)
        raise RawFileError(
            f"{path}: truncated, {complete} of {rows} points present "
            f"({len(data)} of {needed} data bytes)"
        )
    dtype = np.dtype("<c16") if is_complex else np.dtype("<f8")
    return np.frombuffer(data, dtype=dtype, count=rows * columns).reshape(rows, columns).copy()


def read_raw(path):
    """Read the first plot of an ngspice raw file into a RawPlot."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read ({exc.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    header, variables, section, start = _parse_header(data, path)
    for field in ("flags", "no. variables", "no. points"):
        if field not in header:
            raise RawFileError(f"{path}: header has no {field.title()}: line")
    columns = header["no. variables"]
    rows = header["no. points"]
    if columns == 0 or not variables:
        raise RawFileError(f"{path}: the plot has no variables")
    if len(variables) != columns:
        raise RawFileError(f"{path}: {len(variables)} variables listed, {columns} declared")
    if rows == 0:
        raise RawFileError(f"{path}: the plot has no points")

    flags = tuple(flag.lower() for flag in header["flags"].split())
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"{path}: unknown Flags: {header['flags']!r}")

    if section == "binary":
        table = _parse_binary(data[start:], rows, columns, is_complex, path)
    else:
        text = data[start:].decode("latin-1")
        table = _parse_ascii(text, rows, columns, is_complex, path)

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise RawFileError(
            f"{path}: {table[row, column]} in {variables[column][0]} at point {row}"
        )

    vectors = Vectors()
    for column, (name, _) in enumerate(variables):
        vectors[name] = table[:, column]
    if is_complex:
        scale = variables[0][0]
        if not np.any(vectors[scale].imag):
            vectors[scale] = vectors[scale].real.copy()

    return RawPlot(
        path=path,
        title=header.get("title", ""),
        name=header.get("plotname", ""),
        flags=flags,
        types={name: kind for name, kind in variables},
        vectors=vectors,
    )


def write_raw(path, vectors, plotname="Transient Analysis", title="meisink", types=None,
              ascii=False):
    """Write one plot in ngspice's raw format.

    ``vectors`` maps names to equal-length arrays, the scale first. The
    plot is complex when any array is complex.
    """
    names = list(vectors)
    if not names:
        raise ValueError("no vectors to write")
    arrays = [np.asarray(vectors[name]) for name in names]
    rows = len(arrays[0])
    if any(array.shape != (rows,) for array in arrays):
        raise ValueError("vectors must be one-dimensional and of equal length")
    is_complex = any(np.iscomplexobj(array) for array in arrays)
    types = types or {}
    default_types = {"time": "time", "frequency": "frequency"}

    lines = [
        f"Title: {title}",
        f"Date: {time.strftime('%a %b %d %H:%M:%S  %Y')}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {rows}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = types.get(name, default_types.get(name.lower(), "voltage"))
        lines.append(f"\t{index}\t{name}\t{kind}")

    dtype = complex if is_complex else float
    table = np.column_stack([array.astype(dtype) for array in arrays])
    with open(path, "wb") as stream:
        if ascii:
            lines.append("Values:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))
            for row in range(rows):
                if is_complex:
                    cells = [f"{value.real:.15e},{value.imag:.15e}" for value in table[row]]
                else:
                    cells = [f"{value:.15e}" for value in table[row]]
                stream.write(f" {row}\t{cells[0]}\n".encode("ascii"))
                for cell in cells[1:]:
                    stream.write(f"\t{cell}\n".encode("ascii"))
                stream.write(b"\n")
        else:
            lines.append("Binary:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))
            stream.write(table.astype("<c16" if is_complex else "<f8").tobytes())
