import re
import tomllib
from pathlib import Path

# C0 and C1 controls, DEL and the Unicode line breaks, which would colour a terminal or split a message
CONTROL = re.compile("[\x00-\x1f\x7f-\x9f\u2028\u2029]")


class ForgeError(Exception):
    """An error the user can act on; the message names the file and line where there is one."""


class SourceError(ForgeError):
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
        raise ForgeError(printable(f"{path}: the {what} is not a plain file"))


def load_toml(path, what, hint=""):
    """A TOML input file as a dict; every way it can't be read ends in a ForgeError naming it."""
    plain_file(path, what)
    try:
        with Path(path).open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ForgeError(f"{path}: {what} not found{hint}") from None
    except UnicodeDecodeError as error:
        raise ForgeError(f"{path}: {what} is not UTF-8 text (byte {error.start}: {error.reason})") from None
    except OSError as error:
        raise ForgeError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ForgeError(f"{path}: garbled {what}: {error}") from None
