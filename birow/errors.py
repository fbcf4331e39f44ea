class BirowError(Exception):
    """An input that birow cannot use. The message names the file."""

    def __init__(self, path, message):
        self.path = str(path)
        super().__init__(f"{self.path}: {message}")
