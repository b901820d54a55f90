import numpy as np


def read_raw(path):
    """Return the vectors of a binary ngspice raw file by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()

    count = points = None
    names = []
    listing = False
    for line in header:
        if line.startswith("Flags:") and "real" not in line:
            raise ValueError(f"{path}: only real vectors are read")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing:
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: garbled header")

    values = np.frombuffer(data, dtype=np.float64, offset=marker + 8)
    if values.size < count * points:
        raise ValueError(f"{path}: {values.size} values, {count * points} expected")
    values = values[:count * points].reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times at which signal crosses level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
