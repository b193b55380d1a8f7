from pathlib import Path

from .errors import InputFileError


def read_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputFileError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputFileError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise InputFileError(f"{path}: file is empty")

    # Every writer we read ends each line with a newline, so a missing one
    # means the file was cut off, possibly inside the last number.
    if not text.endswith("\n"):
        raise InputFileError(f"{path}: last line has no newline, the file looks truncated")

    return path, text
