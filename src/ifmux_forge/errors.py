import tomllib
from pathlib import Path


class ForgeError(Exception):
    """An error the user can act on; the message names the file and line where there is one."""


class SourceError(ForgeError):
    def __init__(self, path, line, message):
        self.path, self.line = str(path), line
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")


def load_toml(path, what, hint=""):
    """A TOML input file as a dict; every way it can't be read ends in a ForgeError naming it."""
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
