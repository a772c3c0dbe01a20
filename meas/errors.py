"""Measurement errors"""


class MeasError(Exception):
    """A measurement could not be made from the data given."""


def guarded(body, *args):
    """Run body(*args) and turn a measurement error into a message and exit status 1."""
    import sys

    try:
        body(*args)
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
