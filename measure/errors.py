"""Exceptions of the measurement package."""


class MeasureError(ValueError):
    """The data given cannot support the measurement."""


class InputFileError(MeasureError):
    """A simulator or code-stream file is missing, short or malformed."""


class LogicLevelError(MeasureError):
    """A digital node was sampled between its logic levels."""
