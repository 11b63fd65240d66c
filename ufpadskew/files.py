import tomllib
from pathlib import Path


def toml(path, what, error, hint=""):
    """a TOML file as a dict; a missing or garbled file raises error naming what it should hold"""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as found:
        raise error(f"{path}: cannot read the {what} ({found.strerror}){hint}") from None
    except tomllib.TOMLDecodeError as found:
        raise error(f"{path}: not a valid {what} file ({found})") from None
