import os

import pytest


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
