"""Reader for ngspice raw files, binary or ASCII, real data only."""

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return {vector name (lower case): numpy array} of the last plot in the file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error}") from error
    plots = []
    position = 0
    while True:
        start = blob.find(b"Title:", position)
        if start < 0:
            break
        header = {}
        names = []
        cursor = start
        while True:
            end = blob.find(b"\n", cursor)
            if end < 0:
                raise RawError(f"{path}: header ends early")
            line = blob[cursor:end].decode("latin-1")
            cursor = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                for _ in range(int(header.get("no. variables", "0"))):
                    end = blob.find(b"\n", cursor)
                    fields = blob[cursor:end].decode("latin-1").split()
                    cursor = end + 1
                    if len(fields) < 3:
                        raise RawError(f"{path}: garbled variable line")
                    names.append(fields[1].lower())
                continue
            if key in ("binary", "values"):
                break
            header[key] = value.strip()
        if "no. variables" not in header or "no. points" not in header or not names:
            raise RawError(f"{path}: raw header lacks the variable or point count")
        if "complex" in header.get("flags", "").lower():
            raise RawError(f"{path}: complex data is not read here")
        count, points = len(names), int(header["no. points"])
        if key == "binary":
            size = 8 * count * points
            chunk = blob[cursor:cursor + size]
            if len(chunk) != size:
                raise RawError(f"{path}: file ends inside the data")
            data = np.frombuffer(chunk, dtype="<f8").reshape(points, count)
            position = cursor + size
        else:
            text = blob[cursor:].decode("latin-1").split()
            data = np.empty((points, count))
            index = 0
            try:
                for point in range(points):
                    index += 1
                    for variable in range(count):
                        data[point, variable] = float(text[index].split(",")[0])
                        index += 1
            except (IndexError, ValueError) as error:
                raise RawError(f"{path}: unparsed or missing value in point {point}") from error
            position = len(blob)
        plots.append(dict(zip(names, data.T.copy())))
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots[-1]
