"""Reading the project's text inputs with one form of error message."""

from pathlib import Path


def read(path, what, error):
    """The text of a file. Raises error naming the file and what it should hold."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: the {what} is not UTF-8 text") from None
