import tomllib
from pathlib import Path


def read(path, error, what):
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None
