class InputError(Exception):
    """A bad input to the generator; the message names it."""
