from pathlib import Path


class InputError(ValueError):
    """An input or set-up that the tool refuses; the command prints it as one line and exits with 1."""


def shown(path):
    """A path as the user typed it from the project's root, or whole if it lies elsewhere."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)
