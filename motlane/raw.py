"""Reader for ngspice's ASCII raw files."""

from pathlib import Path

import numpy as np

from .measure import MeasurementError


def read_raw(path):
    """{vector name: array} of the first plot in an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    names, count, points, index = [], None, None, 0
    while index < len(lines):
        line = lines[index]
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for offset in range(1, (count or 0) + 1):
                names.append(lines[index + offset].split()[1])
            index += count or 0
        elif key == "values":
            index += 1
            break
        elif key == "binary":
            raise MeasurementError(f"{path}: binary raw file, set filetype=ascii")
        index += 1
    if not names or not points:
        raise MeasurementError(f"{path}: no header or no points")
    words = " ".join(lines[index:]).split()
    numbers = []
    position = 0
    try:
        for _ in range(points):
            position += 1  # point index
            numbers.append([float(word.split(",")[0]) for word in words[position:position + len(names)]])
            position += len(names)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    table = np.array(numbers)
    if table.shape != (points, len(names)):
        raise MeasurementError(f"{path}: holds {table.shape} values, expected {(points, len(names))}")
    return {name: table[:, column] for column, name in enumerate(names)}
