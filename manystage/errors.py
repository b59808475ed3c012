# Input errors


class InputError(Exception):
    """Bad input. The CLI prints it as one line and exits with status 2."""
