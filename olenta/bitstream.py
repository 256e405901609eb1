import numpy as np

MARGIN = 0.2  # V beyond the rails still taken as a logic level


def read_wrdata(path, vector=0):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: bitstream file not found") from None

    # Skip the vector-name line that ngspice writes under wr_vecnames.
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or (not rows and fields[0].lower() == "time"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric row {line.strip()!r}") from None
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: row has {len(values)} columns, expected {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data rows")
    if len(rows[0]) % 2 or len(rows[0]) < 2 * (vector + 1):
        raise ValueError(f"{path}: {len(rows[0])} columns do not hold time and value pair {vector}")

    table = np.array(rows)
    time, value = table[:, 2 * vector], table[:, 2 * vector + 1]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 2
        raise ValueError(f"{path}: time runs backwards at data row {row}")
    return time, value


def sample_bits(path, vdd, fs, t0, count, vector=0):
    time, value = read_wrdata(path, vector)

    low, high = -MARGIN, vdd + MARGIN
    outside = (value < low) | (value > high)
    if np.any(outside):
        bad = value[np.argmax(outside)]
        raise ValueError(f"{path}: value {bad:g} V is outside {low:g} to {high:g} V for vdd = {vdd:g} V")

    if count < 1:
        raise ValueError(f"{path}: asked for {count} samples")
    instants = t0 + np.arange(count) / fs
    slack = 1e-6 / fs  # rounding of the printed time column
    if instants[0] < time[0] - slack:
        raise ValueError(f"{path}: record starts at {time[0]:g} s, after the first sample at {instants[0]:g} s")
    if instants[-1] > time[-1] + slack:
        available = np.count_nonzero(instants <= time[-1] + slack)
        raise ValueError(f"{path}: record is truncated at {time[-1]:g} s and holds "
                         f"{available} of the {count} samples asked")

    level = np.interp(instants, time, value)
    return np.where(level > vdd / 2, 1, -1)
