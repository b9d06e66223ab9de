import tomllib
from pathlib import Path

from yardsizer.errors import shown


def read(path, error, what):
    path = Path(path)
    if not path.is_file():
        raise error(f"{shown(path)}: no {what} there")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{shown(path)}: {problem}") from None
