class ForgeError(Exception):
    """An error the user can act on; the message names the file and line where there is one."""


class SourceError(ForgeError):
    def __init__(self, path, line, message):
        self.path, self.line = str(path), line
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")
