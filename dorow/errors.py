"""Errors that name the file and line of bad input (R2.8)."""


class DorowError(Exception):
    """A user-facing error: bad input, a missing kit, an infeasible rule set."""


class InputError(DorowError):
    def __init__(self, path, line, message):
        self.path, self.line, self.message = str(path), line, message
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


class NoKitError(DorowError):
    """The process kit or a tool is missing; tests report this as `nokit`."""
