import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from krail import cli

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
PROJECT = tomllib.loads((ROOT / "pyproject.toml").read_text())
SIGNOFF = tomllib.loads((ROOT / "signoff" / "dldo.toml").read_text())


def blocks(text):
    """command lines of the indented examples"""
    return [line[4:].strip() for line in text.splitlines() if line.startswith("    ") and line.strip()]


def inline(text):
    """commands quoted in the text; a bare tool name is a name, not a command"""
    return [code for code in re.findall(r"`([^`]+)`", text)
            if len(code.split()) > 1 and code.split()[0] in ("krail", "make", "signoff")]


def targets():
    text = (ROOT / "Makefile").read_text()
    return set(re.findall(r"^([\w-]+):", text, re.MULTILINE))


def judge(command):
    """why the command would not work as typed in an activated environment, or None"""
    words = shlex.split(command)
    if not words:
        return "empty command"
    head, rest = words[0], words[1:]
    if head == ".":
        return None if rest == [".venv/bin/activate"] else f"sources {rest}"
    if head == "make":
        missing = [word for word in rest if word not in targets()]
        return f"no make target {missing}" if missing else None
    if head == "pip":
        extras = re.fullmatch(r"\.\[(\w+)\]", rest[-1]) if rest[:1] == ["install"] and len(rest) == 2 else None
        if not extras or extras.group(1) not in PROJECT["project"]["optional-dependencies"]:
            return f"installs {rest}, not an extra of the project"
        return None
    if head == "signoff":
        if len(rest) < 2 or not (ROOT / rest[1]).is_file():
            return f"no configuration in {rest}"
        if rest[0] == "sim":
            benches = {bench["name"] for bench in SIGNOFF.get("bench", [])}
            names = [word for word in rest[2:] if not word.startswith("-")]
            return None if names and set(names) <= benches else f"no bench {names} in signoff/dldo.toml"
        return None if rest[0] == "run" else f"unknown signoff verb {rest[0]}"
    if head == "krail":
        try:
            args = cli.parser().parse_args(rest)
        except SystemExit:
            return "refused by the command-line parser"
        spec = getattr(args, "spec", None)
        if spec and not (ROOT / spec).is_file():
            return f"no specification {spec}"
        source = getattr(args, "size_json", None)
        if source and Path(source) != Path(args.build) / "size.json":
            return f"reads {source}, which krail size does not write"
        return None
    return f"{head} is neither a project command nor a tool that the README sets up"


def test_examples_work_as_typed():
    commands = blocks(README) + inline(README)
    assert any(command.startswith("krail ") for command in commands)
    misses = {command: judge(command) for command in commands if judge(command)}
    assert not misses


def test_activation_comes_before_the_first_bare_krail():
    commands = blocks(README)
    first = next(i for i, command in enumerate(commands) if command.startswith("krail "))
    assert ". .venv/bin/activate" in commands[:first]
    assert "VENV := .venv" in (ROOT / "Makefile").read_text()


@pytest.mark.parametrize("command, found", [
    ("krail size dldo --spec specs/nokit.toml", "no specification"),
    ("krail tile passarray --bits nine", "parser"),
    ("krail tile vtc --from size.json", "does not write"),
    ("make install", "no make target"),
    ("pip install numpy", "not an extra"),
    ("signoff sim signoff/dldo.toml ripple_nokit", "no bench"),
    ("source .venv/bin/activate", "neither"),
    ("", "empty"),
])
def test_judge_refuses_broken_examples(command, found):
    assert found in judge(command)


def test_krail_runs_from_the_environment():
    script = Path(sys.executable).parent / "krail"
    assert PROJECT["project"]["scripts"]["krail"] == "krail.cli:main"
    done = subprocess.run([str(script), "--help"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "usage: krail" in done.stdout


def test_package_declares_every_folder_it_ships():
    declared = set(PROJECT["tool"]["setuptools"]["packages"])
    folders = {".".join(path.relative_to(ROOT).parts) for path in (ROOT / "krail").rglob("*")
               if path.is_dir() and path.name != "__pycache__"}
    assert folders | {"krail"} <= declared
    data = PROJECT["tool"]["setuptools"]["package-data"]
    assert data == {"krail.specs": ["*.toml"]}
    assert (ROOT / "krail" / "specs" / "aon_0v8.toml").is_file()
