import argparse
import sys
import time
from importlib import resources
from pathlib import Path

from krail.errors import KrailError


def default_spec():
    return resources.files("krail").joinpath("specs", "aon_0v8.toml")


def cmd_size(args):
    from krail import size, spec

    if args.block != "dldo":
        raise KrailError(f"unknown block '{args.block}', krail sizes dldo")
    regulator = spec.load(args.spec or default_spec())
    size.run(regulator, Path(args.build), jobs=args.jobs)


def cmd_tile(args):
    from krail import cells

    module = cells.tiler(args.block)
    if args.block == "passarray":
        module.build(Path(args.size_json), Path(args.build), bits=args.bits)
    elif args.bits is not None:
        raise KrailError(f"--bits applies to the pass array, not to {args.block}")
    else:
        module.build(Path(args.size_json), Path(args.build))


def cmd_proof(args):
    from krail import proof

    if args.name != "lsb":
        raise KrailError(f"unknown proof '{args.name}', krail proves lsb")
    print(proof.lsb(args.values, args.size_json))


def cmd_study(args):
    from krail import study

    if args.name == "vtc":
        from krail.cells import vtc

        rows = vtc.crossings(args.netlist, Path(args.build) / "runs" / "crossings")
        print("| Crossing | Process | Temp (C) | VIN (V) | Time gain (ps/mV) | Step ratio | PHI_REF (ns) "
              "| Balance less VREF (mV) | PHI_OUT first | Trim (V) | Smallest step (mV) | Trim verdict |")
        print("|---|---|---|---|---|---|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['name']} | {row['process']} | {row['temp']:g} | {row['vin']:g} "
                  f"| {row['time_gain_s_per_v'] * 1e9:.1f} | {row['ratio_min']:.2f} to {row['ratio_max']:.2f} "
                  f"| {row['crossing_s'] * 1e9:.1f} | {row['eq1_error_v'] * 1e3:.1f} "
                  f"| {'yes' if row['collapse_out_first'] else 'no'} "
                  f"| {row['trim']['lowest_v']:.3f} to {row['trim']['highest_v']:.3f} "
                  f"| {row['trim']['min_step_v'] * 1e3:.1f} | {row['trim']['miss'] or 'met'} |")
        return
    if args.name == "vgl":
        from krail.cells import vgl

        rows = vgl.crossings(args.netlists, Path(args.build) / "runs" / "crossings")
        print("| Crossing | Process | Temp (C) | VIN (V) | Array current (mA) | VGL (mV) | Replica drain (mV) "
              "| Supply (uA) |")
        print("|---|---|---|---|---|---|---|---|")
        for row in rows:
            print(f"| {row['name']} | {row['process']} | {row['temp']:g} | {row['vin']:g} "
                  f"| {row['i_array'] * 1e3:.2f} | {row['vgl'] * 1e3:.1f} | {row['drain'] * 1e3:.1f} "
                  f"| {row['supply'] * 1e6:.1f} |")
        return
    if args.name != "loop":
        raise KrailError(f"unknown study '{args.name}', krail studies loop, vtc and vgl")
    if args.jobs < 1:
        raise KrailError(f"--jobs must be 1 or more, got {args.jobs}")
    results = study.run(args.size_json, args.out, quick=args.quick, jobs=args.jobs)
    print(f"krail study: loop study in {results['seconds']:.0f} s, tables and plots in {args.out}")


def cmd_vectors(args):
    from krail.models import vectors

    names = vectors.write(Path(args.out))
    print(f"krail vectors: {len(names)} vector files in {args.out}")


def cmd_testbench(args):
    from krail.cells import ctrl_tb
    from krail.models import vectors

    folder = Path(args.build) / "ctrl" / "testbench"
    fixed = ctrl_tb.fixed_list(folder)
    failed = [outcome for outcome in fixed if outcome.failures]
    print(f"krail testbench: fixed list, {len(fixed) - len(failed)} of {len(fixed)} vector files pass "
          f"({sum(outcome.cycles for outcome in fixed)} cycles)")
    for outcome in failed:
        print(f"krail testbench: miss {Path(outcome.file).name}: {outcome.failures} of {outcome.cycles} cycles, "
              f"first {outcome.mismatches[0]}")
    drawn = ctrl_tb.random_score(folder)
    cycles = sum(outcome.cycles for outcome in drawn)
    failures = sum(outcome.failures for outcome in drawn)
    print(f"krail testbench: random draw (seed {vectors.RANDOM_SEED}), {cycles - failures} of {cycles} cycles "
          f"match the rules ({100 * (cycles - failures) / cycles:.2f} %)")
    for outcome in drawn:
        for line in outcome.mismatches[:5]:
            print(f"krail testbench: {Path(outcome.file).name}: {line}")


def cmd_cosim(args):
    from krail.cells import ctrl_cosim, tdc, tdc_mixed

    if args.block == "tdc":
        path = tdc_mixed.build(Path(args.size_json), Path(args.build), args.tdc and Path(args.tdc))
        print(f"krail cosim: {path}")
        return
    if args.block != "ctrl":
        raise KrailError(f"unknown block '{args.block}', krail builds the d_cosim model of ctrl and the XSPICE "
                         f"model of tdc")
    if args.tdc:
        raise KrailError("--tdc applies to the XSPICE model of tdc")
    model = ctrl_cosim.build(Path(args.size_json), Path(args.build))
    print(f"krail cosim: {model['library']} at N_MAX = {model['n_max']}")
    whole, alone = tdc.build(Path(args.size_json), Path(args.build))
    print(f"krail cosim: timing cells in {whole} and {alone}")


def cmd_agree(args):
    from krail.cells import ctrl_agree, ctrl_open

    if args.block == "tdc":
        report = ctrl_open.run(Path(args.size_json), Path(args.build), args.tdc and Path(args.tdc),
                               tuple(args.corner or ctrl_open.CORNERS), jobs=args.jobs)
        print(ctrl_open.table(report))
        misses = sum(len(corner["disagreements"]) for corner in report["corners"])
        if misses:
            raise KrailError(f"the mixed and the transistor form of the controller disagree {misses} times")
        return
    if args.block != "ctrl":
        raise KrailError(f"unknown block '{args.block}', krail runs the agree bench of ctrl and the open-loop "
                         f"bench of tdc")
    if args.tdc:
        raise KrailError("--tdc applies to the open-loop bench of tdc")
    report = ctrl_agree.run(Path(args.size_json), Path(args.build), tuple(args.corner or ctrl_agree.CORNERS),
                            jobs=args.jobs)
    print(ctrl_agree.table(report))
    misses = sum(len(corner["disagreements"]) for corner in report["corners"])
    if misses:
        raise KrailError(f"the d_cosim model and the transistor netlist disagree {misses} times")


def cmd_build(args):
    start = time.monotonic()
    args.block = "dldo"
    cmd_size(args)
    args.size_json = str(Path(args.build) / "size.json")
    args.bits = None
    from krail import cells

    for block in cells.CELLS:
        args.block = block
        cmd_tile(args)
    args.tdc = None
    for block in ("ctrl", "tdc"):
        args.block = block
        cmd_cosim(args)
    print(f"krail build: {time.monotonic() - start:.1f} s")


def parser():
    top = argparse.ArgumentParser(prog="krail", description="sizes, tiles and signs off a digital LDO")
    verbs = top.add_subparsers(dest="verb", required=True)

    size = verbs.add_parser("size", help="size a block from a specification")
    size.add_argument("block")
    size.add_argument("--spec", help="specification (default: the embedded aon_0v8.toml)")
    size.add_argument("--build", default="build")
    size.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: free cores)")
    size.set_defaults(run=cmd_size)

    tile = verbs.add_parser("tile", help="draw and netlist a block from size.json")
    tile.add_argument("block")
    tile.add_argument("--bits", type=int)
    tile.add_argument("--from", dest="size_json", default="build/size.json")
    tile.add_argument("--build", default="build")
    tile.set_defaults(run=cmd_tile)

    prove = verbs.add_parser("proof", help="compare signed-off figures with the sizing's prediction")
    prove.add_argument("name")
    prove.add_argument("--values", default="build/signoff/dldo/spec/values.csv")
    prove.add_argument("--from", dest="size_json", default="build/size.json")
    prove.set_defaults(run=cmd_proof)

    studied = verbs.add_parser("study", help="run a study of the behavioural models")
    studied.add_argument("name")
    studied.add_argument("--from", dest="size_json", default="build/size.json")
    studied.add_argument("--out", default="doc/loop")
    studied.add_argument("--quick", action="store_true", help="short windows, for a first look")
    studied.add_argument("--jobs", type=int, default=1, help="processes for the loop study (default 1)")
    studied.add_argument("--netlist", default="build/signoff/dldo/netlists/krail_vtc.spice",
                         help="netlist of krail_vtc for the vtc study (default: the extracted one)")
    studied.add_argument("--netlists", default="build/signoff/dldo/netlists",
                         help="folder of the netlists of krail_vgl and krail_passarray for the vgl study "
                              "(default: the extracted ones)")
    studied.add_argument("--build", default="build")
    studied.set_defaults(run=cmd_study)

    written = verbs.add_parser("vectors", help="write the vector files of the controller's RTL testbench")
    written.add_argument("--out", default=str(Path("tests") / "cases" / "ctrl"))
    written.set_defaults(run=cmd_vectors)

    bench = verbs.add_parser("testbench", help="run the controller's RTL testbench and its random score")
    bench.add_argument("--build", default="build")
    bench.set_defaults(run=cmd_testbench)

    cosim = verbs.add_parser("cosim", help="build the d_cosim model of the controller's logic (ctrl) or the XSPICE "
                                           "model of its timing cells (tdc)")
    cosim.add_argument("block")
    cosim.add_argument("--from", dest="size_json", default="build/size.json")
    cosim.add_argument("--tdc", help="file with the tdc section of size.json (default: the --from file)")
    cosim.add_argument("--build", default="build")
    cosim.set_defaults(run=cmd_cosim)

    agree = verbs.add_parser("agree", help="compare the d_cosim model with the mapped netlist at transistor level "
                                           "(ctrl), or the mixed controller with the transistor one (tdc)")
    agree.add_argument("block")
    agree.add_argument("--from", dest="size_json", default="build/size.json")
    agree.add_argument("--tdc", help="file with the tdc and tdcskew sections of size.json (default: the --from "
                                     "file)")
    agree.add_argument("--build", default="build")
    agree.add_argument("--corner", action="append", help="signed-off corner (default: tt and ss_cold)")
    agree.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: free cores)")
    agree.set_defaults(run=cmd_agree)

    build = verbs.add_parser("build", help="size and tile everything")
    build.add_argument("--spec", help="specification (default: the embedded aon_0v8.toml)")
    build.add_argument("--build", default="build")
    build.add_argument("--jobs", type=int, default=0)
    build.set_defaults(run=cmd_build)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except KrailError as error:
        print(f"krail: {error}", file=sys.stderr)
        return 1
    return 0
