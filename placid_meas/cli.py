"""Exit handling for bench post scripts."""

import functools
import sys
from pathlib import Path
from typing import NoReturn

from placid_meas.errors import MeasureError

__all__ = ["EXIT_FAILURE", "fail", "main"]

EXIT_FAILURE = 2


def fail(message: str) -> NoReturn:
    """Print the message to stderr and exit 2."""
    program = Path(sys.argv[0]).name if sys.argv and sys.argv[0] else "placid-meas"
    print(f"{program}: error: {message}", file=sys.stderr)
    sys.exit(EXIT_FAILURE)


def main(function):
    """Decorator: RawError or MeasureError becomes fail(), exit 2."""

    @functools.wraps(function)
    def wrapper(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except MeasureError as error:
            fail(str(error))

    return wrapper
