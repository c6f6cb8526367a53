import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from krail.cells.ctrl import RTL, TOP, tool
from krail.errors import KrailError
from krail.models import vectors

TESTBENCH = "tb_krail_ctrl_logic"
TIMEOUT = 300
RESULT = re.compile(r"^RESULT case=(\S+) cycles=(\d+) failures=(\d+)\s*$")
MISSES = vectors.FOLDER / "misses.txt"


@dataclass(frozen=True)
class Outcome:
    file: str
    case: str
    cycles: int
    failures: int
    mismatches: tuple


def compile_bench(n_max, folder, rtl=RTL):
    """The testbench and the logic under Icarus Verilog, for one N_max."""
    iverilog = tool("iverilog", "the controller's RTL testbench")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{TESTBENCH}.n{n_max}.vvp"
    sources = [Path(rtl) / f"{TESTBENCH}.v", Path(rtl) / f"{TOP}.v"]
    done = subprocess.run([iverilog, "-g2012", "-P", f"{TESTBENCH}.N_MAX={n_max}", "-o", str(out)]
                          + [str(source) for source in sources], capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode != 0:
        raise KrailError(f"iverilog failed on the controller's testbench: {(done.stderr or done.stdout).strip()[-400:]}")
    return out


def read_result(stdout, file):
    """The testbench's verdict on one vector file; any error or a missing result line fails."""
    results = []
    mismatches = []
    for line in stdout.splitlines():
        if line.startswith("ERROR"):
            raise KrailError(f"testbench on {file}: {line}")
        if line.startswith("MISMATCH"):
            mismatches.append(line)
        match = RESULT.match(line)
        if match:
            results.append(match)
    if len(results) != 1:
        raise KrailError(f"testbench on {file}: {len(results)} result lines, not one")
    case, cycles, failures = results[0].groups()
    if int(failures) != len(mismatches):
        raise KrailError(f"testbench on {file}: {failures} failures counted, {len(mismatches)} printed")
    if int(cycles) == 0:
        raise KrailError(f"testbench on {file}: no cycle was run")
    return Outcome(str(file), case, int(cycles), int(failures), tuple(mismatches))


def run(vvp, file):
    vvp_tool = tool("vvp", "the controller's RTL testbench")
    try:
        done = subprocess.run([vvp_tool, "-n", str(vvp), f"+vectors={file}"], capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KrailError(f"testbench on {file} did not finish in {TIMEOUT} s") from None
    if done.returncode != 0:
        raise KrailError(f"vvp failed on {file}: {done.stderr.strip()[-400:]}")
    return read_result(done.stdout, file)


def n_max_of(file):
    match = re.search(r"^params (\d+) ", Path(file).read_text(), re.MULTILINE)
    if not match:
        raise KrailError(f"{file}: no params line")
    return int(match.group(1))


def run_files(files, folder, rtl=RTL):
    """Every vector file through the testbench compiled for its N_max."""
    benches = {}
    outcomes = []
    for file in files:
        n_max = n_max_of(file)
        if n_max not in benches:
            benches[n_max] = compile_bench(n_max, folder, rtl)
        outcomes.append(run(benches[n_max], file))
    if not outcomes:
        raise KrailError("no vector file to run")
    return outcomes


def fixed_list(folder, rtl=RTL, cases=vectors.FOLDER):
    files = sorted(Path(cases).glob("*.vec"))
    if not files:
        raise KrailError(f"no vector file in {cases}")
    return run_files(files, folder, rtl)


def random_score(folder, rtl=RTL, seed=vectors.RANDOM_SEED, count=vectors.RANDOM_CYCLES):
    """Cycles of a fixed-seed draw in which the logic matches the rules, for each N_max."""
    files = []
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for n_max in vectors.N_MAX:
        path = folder / f"random.n{n_max}.vec"
        path.write_text(vectors.text("random", f"draw of seed {seed}", vectors.random_cycles(n_max, seed, count),
                                     n_max))
        files.append(path)
    return run_files(files, folder, rtl)


def listed_misses(path=MISSES):
    """Vector files that fail and are kept as misses, one name and its reason per line."""
    path = Path(path)
    if not path.is_file():
        raise KrailError(f"{path}: no such file")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not name.endswith(".vec") or not reason.strip():
            raise KrailError(f"{path}, line {number}: a vector file and its reason, not {line!r}")
        misses[name] = reason.strip()
    return misses
