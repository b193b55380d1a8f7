"""Codes from comparator words, and code-stream files."""

import re
from pathlib import Path

import numpy as np

from ._files import read_text
from .errors import InputFileError, MeasureError

WORD_BITS = 24
TOP_CODE = 24

HEADER = re.compile(r"#\s*codes\s+([0-9]+)")
INTEGER = re.compile(r"-?[0-9]+")


def words_to_codes(words, ovr, ovrhi):
    """Codes for a run of cycles.

    `words` is (cycles, 24) with W1 in column 0. OVRHI high gives 24, OVR
    high with OVRHI low gives 0, and otherwise the code is the count of
    leading ones, so a bubble ends the count at the first zero.
    """
    words = np.asarray(words)
    ovr = np.atleast_1d(np.asarray(ovr))
    ovrhi = np.atleast_1d(np.asarray(ovrhi))

    # inputs
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise MeasureError(f"words must be shaped (cycles, {WORD_BITS}), got {words.shape}")
    cycles = words.shape[0]
    if ovr.shape != (cycles,) or ovrhi.shape != (cycles,):
        raise MeasureError(f"OVR and OVRHI need one value for each of {cycles} cycles")
    for name, bits in (("word", words), ("OVR", ovr), ("OVRHI", ovrhi)):
        if not np.all((bits == 0) | (bits == 1)):
            raise MeasureError(f"{name} bits must be 0 or 1")

    # decode
    words = words.astype(bool)
    leading = np.where(words.all(axis=1), WORD_BITS, np.argmin(words, axis=1))
    codes = np.where(ovrhi == 1, TOP_CODE, np.where(ovr == 1, 0, leading))
    return codes.astype(np.int64)


def word_to_code(word, ovr, ovrhi):
    """Code of one cycle, with the same rules as words_to_codes."""
    return int(words_to_codes([word], [ovr], [ovrhi])[0])


def read_codes(path):
    """Read a code-stream file: a `# codes N` line, then exactly N codes, one a line."""
    path, text = read_text(path)
    lines = text.splitlines()

    match = HEADER.fullmatch(lines[0].strip())
    if not match:
        raise InputFileError(f"{path}:1: '# codes N' header missing")
    count = int(match.group(1))
    if count == 0:
        raise InputFileError(f"{path}:1: header announces no codes")

    body = lines[1:]
    if len(body) != count:
        raise InputFileError(f"{path}: header announces {count} codes, file holds {len(body)} lines")

    codes = np.empty(count, dtype=np.int64)
    for index, line in enumerate(body):
        token = line.strip()
        if not INTEGER.fullmatch(token):
            raise InputFileError(f"{path}:{index + 2}: '{token}' is not an integer code")
        value = int(token)
        if not 0 <= value <= TOP_CODE:
            raise InputFileError(f"{path}:{index + 2}: code {value} is outside 0 to {TOP_CODE}")
        codes[index] = value
    return codes


def write_codes(path, codes):
    """Write codes in the format read_codes takes."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("codes must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(codes)) or not np.all(codes == np.round(codes)):
        raise MeasureError("codes must be integers")
    codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() > TOP_CODE:
        raise MeasureError(f"codes must lie in 0 to {TOP_CODE}")

    Path(path).write_text(f"# codes {codes.size}\n" + "".join(f"{code}\n" for code in codes))
