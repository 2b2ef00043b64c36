import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def put_on_path(monkeypatch, directory):
    monkeypatch.setenv("PATH", f"{directory}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def fake_path(tmp_path, monkeypatch):
    """Put first on PATH a fake ngspice that runs the given shell script."""
    def install(script):
        directory = tmp_path / "bin"
        directory.mkdir(exist_ok=True)
        path = directory / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
        put_on_path(monkeypatch, directory)
    return install


# the sizing of the project's specification, made once for every test file that holds its figures
@pytest.fixture(scope="session")
def spec():
    from gonsa.spec import read_spec

    return read_spec(ROOT / "specs" / "csa.toml")


@pytest.fixture(scope="session")
def passives():
    from gonsa.passives.values import values

    return values(ROOT / "build" / "passives")


@pytest.fixture(scope="session")
def sizing(spec, passives):
    from cases.mismatch import FixedMismatch
    from gonsa.csa import search

    return search.size(spec, passives, FixedMismatch(), ROOT / "build" / "tables")


@pytest.fixture(scope="session")
def typical_point(sizing, passives):
    """The sized csa's tables and operating point at the specification's typical corner."""
    from gonsa.csa import devices, operating

    case = sizing.spec.corners[0]
    assert case.name == "tt"
    tables = devices.CornerTables(case, passives, ROOT / "build" / "tables")
    return tables, operating.solve_operating_point(sizing.design, tables)
