import hashlib
import os
import re
import shutil
from pathlib import Path

from krail.errors import KrailError

KIT = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"

# a .lib line with one word opens a section, with two it reads a file
INCLUDE = re.compile(r"^\s*(?:\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+\S+|\.inc(?:lude)?\s+['\"]?([^'\"\s]+))", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.IGNORECASE)

digests = {}


def root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT)


def folder():
    path = root() / KIT
    if not path.is_dir():
        raise KrailError(f"kit not found: {path} (set PDK_ROOT to the folder that holds {KIT})")
    return path


def models():
    path = folder() / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise KrailError(f"ngspice models of the kit not found: {path}")
    return path


def spiceinit():
    path = folder() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KrailError(f"ngspice start-up file of the kit not found: {path}")
    return path


def model_file(name):
    path = models() / name
    if not path.is_file():
        raise KrailError(f"model file not found: {path}")
    return path


def ngspice():
    found = shutil.which("ngspice")
    if found is None:
        raise KrailError("ngspice not found on PATH")
    return Path(found)


def environment():
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(root()), OMP_NUM_THREADS="1")


def digest(path):
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in digests:
        digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests[key]


def expand(text):
    return text.replace("$PDK_ROOT", str(root())).replace("$PDK", KIT)


def included(text, base):
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = Path(expand(match.group(1) or match.group(2)))
            yield name if name.is_absolute() else base / name


def identity(deck):
    """(path, sha256) of every model file the deck reads, the start-up file and the compiled models it loads"""
    found = {}
    pending = list(included(deck, models()))
    while pending:
        path = pending.pop()
        if path in found:
            continue
        if not path.is_file():
            raise KrailError(f"model file not found: {path}")
        found[path] = digest(path)
        pending.extend(included(path.read_text(errors="replace"), path.parent))

    start = spiceinit()
    found[start] = digest(start)
    for line in start.read_text(errors="replace").splitlines():
        match = OSDI.match(line)
        if match:
            path = Path(expand(match.group(1)))
            if not path.is_file():
                raise KrailError(f"compiled model not found: {path} (loaded by {start})")
            found[path] = digest(path)
    return sorted((str(path), sha) for path, sha in found.items())
