import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from krail import kit
from krail.errors import KrailError

TAG = "krail"
TIMEOUT = 120.0
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE)
FAILURE = re.compile(r"\berror\b|solution failed|aborted|timestep too small|no convergence|fatal", re.IGNORECASE)


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    fields: tuple
    points: int
    named: bool = False


@dataclass(frozen=True)
class Result:
    deck: Deck
    folder: Path
    rows: list
    cached: bool
    seconds: float


def free_cores():
    return len(os.sched_getaffinity(0))


def key(deck, models):
    text = deck.text + "".join(f"\n{path} {sha}" for path, sha in models)
    return hashlib.sha256(text.encode()).hexdigest()


NAMED = re.compile(r"^(\w+) = (\S*)\s*$")


def parse_named(stdout, deck, folder):
    """one row of the figures that a bench prints as 'name = number'; every field must be there once"""
    found = {}
    for number, line in enumerate(stdout.splitlines(), 1):
        match = NAMED.match(line)
        if not match or match.group(1) not in deck.fields:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise KrailError(f"unparsed output in {folder}, line {number}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise KrailError(f"unparsed output in {folder}, line {number}: {line.strip()!r} is not finite")
        if name in found:
            raise KrailError(f"{name} printed twice in {folder}")
        found[name] = value
    missing = [name for name in deck.fields if name not in found]
    if missing:
        raise KrailError(f"missing output in {folder}: {deck.name} printed no {', '.join(missing)}")
    return [found]


def parse(stdout, stderr, deck, folder):
    """rows of the deck's result lines; fails on any error, an unreadable line or a missing point"""
    for line in (stderr + "\n" + stdout).splitlines():
        if FAILURE.search(line):
            raise KrailError(f"ngspice failed in {folder}: {line.strip()}")
    if deck.named:
        return parse_named(stdout, deck, folder)

    rows = []
    for number, line in enumerate(stdout.splitlines(), 1):
        words = line.split()
        if not words or words[0] != TAG:
            continue
        values = words[1:]
        if len(values) != len(deck.fields):
            raise KrailError(f"unparsed output in {folder}, line {number}: expected {len(deck.fields)} "
                             f"figures ({' '.join(deck.fields)}), got {line.strip()!r}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise KrailError(f"unparsed output in {folder}, line {number}: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise KrailError(f"unparsed output in {folder}, line {number}: {line.strip()!r} is not finite")
        rows.append(dict(zip(deck.fields, numbers)))

    if len(rows) != deck.points:
        raise KrailError(f"missing output in {folder}: {len(rows)} of {deck.points} points of {deck.name}")
    return rows


def cached(deck, folder):
    try:
        stored = json.loads((folder / "result.json").read_text())
    except (OSError, ValueError):
        return None
    rows = stored.get("rows") if isinstance(stored, dict) else None
    if (not isinstance(rows, list) or len(rows) != deck.points
            or any(not isinstance(row, dict) or sorted(row) != sorted(deck.fields) for row in rows)):
        return None
    return Result(deck, folder, rows, True, 0.0)


def simulate(deck, folder, binary, start, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    shutil.copyfile(start, folder / ".spiceinit")

    began = time.monotonic()
    try:
        done = subprocess.run([str(binary), "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                              capture_output=True, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise KrailError(f"ngspice timed out after {timeout:g} s in {folder}") from None
    except OSError as error:
        raise KrailError(f"cannot start {binary} in {folder}: {error}") from None
    seconds = time.monotonic() - began
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)

    if done.returncode != 0:
        lines = [line.strip() for line in (done.stderr + "\n" + done.stdout).splitlines() if line.strip()]
        reasons = [line for line in lines if FAILURE.search(line)] or lines
        reason = f": {reasons[0]}" if reasons else ""
        raise KrailError(f"ngspice exited with {done.returncode} in {folder}{reason}")
    rows = parse(done.stdout, done.stderr, deck, folder)

    # written last and renamed, so a folder with result.json always holds a finished run
    partial = folder / "result.json.part"
    partial.write_text(json.dumps({"deck": deck.name, "seconds": seconds, "rows": rows}, indent=1))
    os.replace(partial, folder / "result.json")
    return Result(deck, folder, rows, False, seconds)


class Progress:
    """runs done against runs to do: a counter on a terminal, one line per group elsewhere"""

    def __init__(self, label, total, cached, stream=None):
        self.label = label
        self.total = total
        self.done = cached
        self.cached = cached
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()
        self.began = time.monotonic()
        if self.terminal and total:
            self.show()

    def show(self):
        self.stream.write(f"\rkrail: {self.label}: {self.done}/{self.total} runs")
        self.stream.flush()

    def step(self):
        self.done += 1
        if self.terminal:
            self.show()

    def close(self, failed=0):
        seconds = time.monotonic() - self.began
        tail = f", {failed} failed" if failed else ""
        line = (f"krail: {self.label}: {self.done}/{self.total} runs, {self.cached} cached{tail}, "
                f"{seconds:.1f} s")
        self.stream.write(("\r" if self.terminal else "") + line + "\n")
        self.stream.flush()


def run(decks, root, jobs=0, timeout=TIMEOUT, label="ngspice", stream=None):
    """results of the decks in their order, each run once in its own folder under root unless cached"""
    for deck in decks:
        if not THREADS.search(deck.text):
            raise KrailError(f"deck {deck.name} does not set num_threads=1 in its control block")
    if jobs < 0:
        raise KrailError(f"jobs must be 0 (the free cores) or more, got {jobs}")
    binary = kit.ngspice()
    start = kit.spiceinit()
    root = Path(root)

    folders = [root / key(deck, kit.identity(deck.text)) for deck in decks]
    results = {}
    pending = {}
    for deck, folder in zip(decks, folders):
        if folder in results or folder in pending:
            continue
        found = cached(deck, folder)
        if found:
            results[folder] = found
        else:
            pending[folder] = deck

    progress = Progress(label, len(results) + len(pending), len(results), stream)
    failures = []
    if pending:
        with ThreadPoolExecutor(max_workers=min(jobs or free_cores(), len(pending))) as pool:
            futures = {pool.submit(simulate, deck, folder, binary, start, timeout): folder
                       for folder, deck in pending.items()}
            for future in as_completed(futures):
                try:
                    results[futures[future]] = future.result()
                    progress.step()
                except KrailError as error:
                    failures.append((list(pending).index(futures[future]), str(error)))
    progress.close(len(failures))
    if failures:
        failures = [text for _, text in sorted(failures)]
        more = f" (and {len(failures) - 1} more failed runs)" if len(failures) > 1 else ""
        raise KrailError(failures[0] + more)
    return [results[folder] for folder in folders]
