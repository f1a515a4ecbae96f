"""Reader for ngspice raw files, binary or ASCII, real or complex."""
from pathlib import Path

import numpy


class RawFileError(ValueError):
    pass


def read(path):
    """The vectors of the first plot in a raw file, keyed by lowercased name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    header, body, binary = _split(path, data)
    fields, names = _parse_header(path, header)
    count, points = len(names), fields["points"]
    complex_values = "complex" in fields["flags"]

    if binary:
        values = _binary_values(path, body, count, points, complex_values)
    else:
        values = _ascii_values(path, body, count, points, complex_values)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _split(path, data):
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            return data[:at].decode("ascii", errors="replace"), data[at + len(marker):], binary
    raise RawFileError(f"{path}: no Binary: or Values: section, so not a raw file")


def _parse_header(path, header):
    lines = header.splitlines()
    fields = {}
    variables_at = None
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            variables_at = number + 1
            break
        fields[key] = value.strip()

    if not lines or not lines[0].lower().startswith("title:") or variables_at is None:
        raise RawFileError(f"{path}: header has no Title: line or no Variables: list")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks a readable variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: header gives {count} variables and {points} points")

    names = []
    for line in lines[variables_at:variables_at + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    if len(names) != count:
        raise RawFileError(f"{path}: header lists {len(names)} of its {count} variables")
    if len(set(names)) != count:
        raise RawFileError(f"{path}: repeated variable names")

    flags = fields.get("flags", "").lower().split()
    if not {"real", "complex"} & set(flags):
        raise RawFileError(f"{path}: flags {fields.get('flags')!r} say neither real nor complex")
    return {"points": points, "flags": flags}, names


def _binary_values(path, body, count, points, complex_values):
    width = 2 if complex_values else 1
    needed = points * count * width
    usable = min(len(body), needed * 8) // 8 * 8
    raw = numpy.frombuffer(body[:usable], dtype="<f8")
    if raw.size < needed:
        raise RawFileError(f"{path}: data holds {raw.size // (count * width)} of {points} points")
    raw = raw[:needed].reshape(points, count, width)
    if complex_values:
        return raw[:, :, 0] + 1j * raw[:, :, 1]
    return raw[:, :, 0].copy()


def _ascii_values(path, body, count, points, complex_values):
    words = body.decode("ascii", errors="replace").split()
    values = numpy.zeros((points, count), dtype=complex if complex_values else float)
    position = 0
    try:
        for point in range(points):
            if int(words[position]) != point:
                raise RawFileError(f"{path}: point {point} is numbered {words[position]}")
            position += 1
            for index in range(count):
                word = words[position]
                position += 1
                if complex_values:
                    real, imaginary = word.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(word)
    except IndexError as error:
        raise RawFileError(f"{path}: data ends inside point {point} of {points}") from error
    except ValueError as error:
        if isinstance(error, RawFileError):
            raise
        raise RawFileError(f"{path}: unreadable value near point {point}: {error}") from error
    return values
