import math
from pathlib import Path


class WaveError(ValueError):
    pass


def read_wave(path, stop=None, step=0.0):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"waveform missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: waveform is empty or truncated")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: first line is not a header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} values where {len(names)} are named")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time does not increase")

    # A file cut at a line end reads cleanly, so its last time is checked
    if stop is not None and times[-1] < stop - step:
        raise WaveError(f"{path}: waveform ends at {times[-1]:.6e} s, before the stop time {stop:.6e} s")
    return columns


def crossings(times, values, level):
    """Every crossing of a level as (time, rising), linearly interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after or before > level >= after:
            share = (level - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > before))
    return found
