"""The kit's error type: every message names the file and the key or line at fault."""


class NazapError(Exception):
    """A user-facing error with a clear, actionable message."""
