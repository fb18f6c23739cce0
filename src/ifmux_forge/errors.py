import re
import tomllib
from pathlib import Path

# C0 and C1 controls, DEL and the Unicode line breaks, which would colour a terminal or split a message
CONTROL = re.compile("[\x00-\x1f\x7f-\x9f\u2028\u2029]")
TOML_PLACE = re.compile(r"^(.*) \(at line (\d+), column (\d+)\)$")


class ForgeError(Exception):
    """An error the user can act on; the message names the file and line where there is one."""


class SourceError(ForgeError):
    """A refusal about one place: a file with its line where there is one, a folder, or an environment variable."""

    def __init__(self, path, line, message):
        self.path, self.line = str(path), line
        super().__init__(printable(f"{path}:{line}: {message}" if line else f"{path}: {message}"))


def printable(text):
    """text with every control character written as its escape, so that a message stays one plain line."""
    return CONTROL.sub(lambda match: ascii(match.group())[1:-1], text)


def plain_file(path, what):
    """Refuse a path that is there but is no plain file, such as a folder, a FIFO or a device, before reading it."""
    path = Path(path)
    if path.exists() and not path.is_file():
        raise SourceError(path, None, f"the {what} is not a plain file")


def load_toml(path, what, hint=""):
    """A TOML input file as a dict; every way it can't be read ends in a ForgeError naming it."""
    plain_file(path, what)
    try:
        with Path(path).open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SourceError(path, None, f"{what} not found{hint}") from None
    except UnicodeDecodeError as error:
        raise SourceError(path, None, f"{what} is not UTF-8 text (byte {error.start}: {error.reason})") from None
    except OSError as error:
        raise SourceError(path, None, f"cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        place = TOML_PLACE.match(str(error))
        if place is None:
            raise SourceError(path, None, f"garbled {what}: {error}") from None
        message, line, column = place.groups()
        raise SourceError(path, int(line), f"garbled {what}: {message} at column {column}") from None
