# ---------------------------------------------------------------------------
# errors.py: one-line errors for bad input
# ---------------------------------------------------------------------------


class DryloError(Exception):
    """An error that a command prints as one line and exits on."""

    def __init__(self, source, field, expected):
        self.source = str(source)
        self.field = str(field)
        self.expected = str(expected)
        super().__init__(f"{self.source}: {self.field}: {self.expected}")

    # An exception pickles with its message alone; this keeps the three parts
    # for an error that a worker process hands back.
    def __reduce__(self):
        return DryloError, (self.source, self.field, self.expected)
