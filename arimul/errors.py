"""Input errors."""


class InputError(Exception):
    """A refused input, named by file, field and reason."""

    def __init__(self, path, field, reason):
        self.path = str(path)
        self.field = field
        self.reason = reason
        super().__init__(f"{self.path}: {field}: {reason}")


class OutOfTable(InputError):
    """A look-up outside a table's axes: the operating point asked for lies where the table holds no data."""
