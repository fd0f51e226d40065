"""The one error the tool raises for bad input: it names the file, the field and the reason."""


class InputError(Exception):
    """A refused input. The command line prints it and exits with status 2."""

    def __init__(self, path, field, reason):
        self.path = str(path)
        self.field = field
        self.reason = reason
        super().__init__(f"{self.path}: {field}: {reason}")
