"""Errors the user can fix: printed as one line, exit code 2, never a traceback."""


class TedacError(Exception):
    """Bad input or missing environment; the message names the file/cell and the fix."""
