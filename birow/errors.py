from pathlib import Path


class BirowError(Exception):
    """An input that birow cannot use. The message names the file."""

    def __init__(self, path, message):
        self.path = str(path)
        self.message = message
        super().__init__(f"{self.path}: {message}")


def read_text(path):
    """The text of path; a file that is missing or not UTF-8 is an input error that names it."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise BirowError(path, f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise BirowError(path, f"not text: byte {error.start} is not UTF-8") from None
