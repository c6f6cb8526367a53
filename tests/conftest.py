from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One cold sizing and tiling of the default specification, shared by the tests that simulate it."""
    from krail import size, spec
    from krail.cells import vtc
    from krail.tile import passarray

    build = tmp_path_factory.mktemp("build")
    # the VTC benches take minutes cold, so the sizing shares the run cache of a build in the tree
    runs = ROOT / "build" / "runs"
    if runs.is_dir():
        (build / "runs").symlink_to(runs, target_is_directory=True)
    size.run(spec.load(ROOT / "specs" / "aon_0v8.toml"), build, jobs=0)
    passarray.build(build / "size.json", build)
    vtc.build(build / "size.json", build)
    return build
