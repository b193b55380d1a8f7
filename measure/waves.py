"""ngspice wrdata tables and logic levels of digital nodes."""

import numpy as np

from ._files import read_text
from .errors import InputFileError, LogicLevelError, MeasureError

LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


def read_wrdata(path, vectors, min_rows=2):
    """Read the table that `wrdata FILE v(a) v(b) ...` writes.

    Each vector takes a (time, value) column pair. Returns the time array
    (rows,) and the values (rows, vectors). Raises InputFileError for any
    defect in the file.
    """
    if int(vectors) != vectors or vectors < 1:
        raise MeasureError(f"vector count must be a positive integer, got {vectors!r}")
    vectors = int(vectors)
    columns = 2 * vectors

    path, text = read_text(path)
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    numbers = [number for number, _ in lines]

    # parse
    try:
        table = np.loadtxt([line for _, line in lines], dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != columns:
        _raise_bad_line(path, lines, columns, vectors)

    # row checks
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        row = int(np.argmin(finite))
        raise InputFileError(f"{path}:{numbers[row]}: value is not a finite number")

    times = table[:, 0::2]
    values = table[:, 1::2]
    agree = (times == times[:, :1]).all(axis=1)
    if not agree.all():
        row = int(np.argmin(agree))
        raise InputFileError(f"{path}:{numbers[row]}: time columns disagree ({times[row].tolist()})")

    time = times[:, 0]
    rising = np.diff(time) > 0
    if not rising.all():
        row = int(np.argmin(rising)) + 1
        raise InputFileError(
            f"{path}:{numbers[row]}: time {time[row]:.10g} s does not follow {time[row - 1]:.10g} s"
        )

    if len(time) < min_rows:
        raise InputFileError(f"{path}: {len(time)} rows, at least {min_rows} needed")

    return time, values


def _raise_bad_line(path, lines, columns, vectors):
    for number, line in lines:
        tokens = line.split()
        if len(tokens) != columns:
            raise InputFileError(
                f"{path}:{number}: {len(tokens)} columns, {columns} expected for {vectors} vectors"
            )
        for token in tokens:
            try:
                float(token)
            except ValueError:
                raise InputFileError(f"{path}:{number}: '{token}' is not a number") from None
    raise InputFileError(f"{path}: table cannot be parsed as numbers")


def sample_levels(time, waves, supply, instants):
    """Logic levels of one or more waveforms at the given instants.

    `waves` is (rows,) or (rows, vectors). Values are interpolated linearly.
    At most 10% of `supply` reads 0 and at least 90% reads 1. Anything in
    between raises LogicLevelError. Returns int8 levels shaped (instants,)
    or (instants, vectors) to match `waves`.
    """
    time = np.asarray(time, dtype=float)
    waves = np.asarray(waves, dtype=float)
    single = waves.ndim == 1
    if single:
        waves = waves[:, np.newaxis]
    instants = np.atleast_1d(np.asarray(instants, dtype=float))

    # inputs
    if time.ndim != 1 or waves.ndim != 2 or waves.shape[0] != time.size:
        raise MeasureError(f"waveforms {waves.shape} do not match {time.size} time points")
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("time must hold at least two strictly increasing points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(waves))):
        raise MeasureError("waveforms hold non-finite values")
    if not (np.isfinite(supply) and supply > 0):
        raise MeasureError(f"supply must be positive, got {supply!r}")
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("sample instants must be a non-empty list of finite times")
    outside = (instants < time[0]) | (instants > time[-1])
    if outside.any():
        instant = instants[np.argmax(outside)]
        raise MeasureError(f"sample at {instant:.6g} s lies outside {time[0]:.6g} to {time[-1]:.6g} s")

    # sample and classify
    volts = np.column_stack([np.interp(instants, time, wave) for wave in waves.T])
    fractions = volts / supply
    unresolved = (fractions > LOW_FRACTION) & (fractions < HIGH_FRACTION)
    if unresolved.any():
        sample, vector = np.argwhere(unresolved)[0]
        raise LogicLevelError(
            f"vector {vector} at {instants[sample]:.6g} s is {volts[sample, vector]:.4g} V "
            f"({fractions[sample, vector]:.0%} of {supply:g} V), between the logic levels"
        )

    levels = (fractions >= HIGH_FRACTION).astype(np.int8)
    return levels[:, 0] if single else levels
