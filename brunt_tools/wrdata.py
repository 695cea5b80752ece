import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names, rising=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column must rise unless rising is false, as in a nested DC sweep.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")

    # TIME COLUMN
    time = data[:, 0]
    if rising and np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    waves = {"time": time}
    for name in names:
        key = name.lower()
        if key not in header[1:]:
            raise WaveformError(f"{path}: no column {name}")
        waves[name] = data[:, header.index(key)]
    return waves
