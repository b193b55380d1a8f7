"""Measurement code for sigvtm: simulator output, codes, INL and SNDR."""

from .codes import read_codes, word_to_code, words_to_codes, write_codes
from .errors import InputFileError, LogicLevelError, MeasureError
from .inl import FULL_SCALE, InlFit, best_fit_inl
from .spectrum import SndrResult, estimate_sndr
from .waves import read_wrdata, sample_levels
from .worst import Worst, pick_worst

__all__ = [
    "FULL_SCALE",
    "InlFit",
    "InputFileError",
    "LogicLevelError",
    "MeasureError",
    "SndrResult",
    "Worst",
    "best_fit_inl",
    "estimate_sndr",
    "pick_worst",
    "read_codes",
    "read_wrdata",
    "sample_levels",
    "word_to_code",
    "words_to_codes",
    "write_codes",
]
