import json
from pathlib import Path

from krail.errors import KrailError


def read(path, *keys):
    """size.json, refused when missing, garbled or without one of the dotted keys."""
    path = Path(path)
    if not path.is_file():
        raise KrailError(f"{path}: no such file, run krail size dldo first")
    try:
        size = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KrailError(f"{path}: not a size.json of krail ({error})") from error
    for key in keys:
        node = size
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise KrailError(f"{path}: not a size.json of krail (no {key})")
            node = node[part]
    return size
