# ============================================================================
# waves.py: reading ngspice tables and measuring phasors
# ============================================================================

import math

import numpy as np


class WaveError(Exception):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Column names are folded to lower case, as ngspice folds node names.
    """
    try:
        with open(path) as handle:
            header = handle.readline().lower().split()
            rows = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise WaveError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    if not header or not rows:
        raise WaveError(f"{path} holds no table")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise WaveError(f"no column {name}; the table has {', '.join(table)}")
    return table[name]


def phasor(time, values, freq, start, stop):
    """Complex amplitude at freq over [start, stop], a whole number of cycles long."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveError("the window must hold a whole number of cycles")

    # resample the uneven time steps onto a fine even grid
    points = int(round(cycles)) * 64
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, values)
    carrier = np.exp(-2j * math.pi * freq * grid)
    return 2 * np.mean(samples * carrier)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, values, at):
    return np.interp(at, time, values)
