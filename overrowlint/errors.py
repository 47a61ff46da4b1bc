"""One error type for bad input: the CLI prints its message on one line and exits 2."""


class InputError(Exception):
    """Bad input (missing file, truncated GDS, malformed LEF/Liberty, unknown cell)."""


class NoKitError(InputError):
    """The process kit is not where $PDK_ROOT says. Message starts with 'nokit'."""

    def __init__(self, what: str):
        super().__init__(f"nokit: {what}")
