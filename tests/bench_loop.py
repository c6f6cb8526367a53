import argparse
import tempfile
import time
from pathlib import Path

from krail import study
from krail.models import loop as model

ROOT = Path(__file__).resolve().parents[1]
SETTLE = 100
WINDOW = 400


def time_batch(size_path):
    """one ripple batch at ff_cold with the chosen options: the loads of the ripple study, 500 cycles"""
    size = model.load_size(size_path)
    loop, corners = model.from_size(size)
    options = model.chosen(size)
    loads = study.RIPPLE_LOADS
    started = time.perf_counter()
    study.ripple(loop, corners["ff_cold"], options, loads, settle=SETTLE, window=WINDOW)
    seconds = time.perf_counter() - started
    simulated_us = len(loads) * (SETTLE + WINDOW) * 1e6 / loop.fck
    return len(loads), SETTLE + WINDOW, seconds, simulated_us / seconds


def time_study(size_path):
    with tempfile.TemporaryDirectory() as folder:
        started = time.perf_counter()
        study.run(size_path, folder, quick=True, plots=False)
        return time.perf_counter() - started


def main():
    parser = argparse.ArgumentParser(description="speed of the loop model")
    parser.add_argument("--size", type=Path, default=ROOT / "build" / "size.json")
    parser.add_argument("--study", action="store_true", help="also time a quick study")
    args = parser.parse_args()

    runs, cycles, seconds, speed = time_batch(args.size)
    print(f"ff_cold, {runs} runs of {cycles} cycles: {seconds:.2f} s, {speed:.0f} us simulated per s")
    if args.study:
        print(f"quick study: {time_study(args.size):.1f} s")


if __name__ == "__main__":
    main()
