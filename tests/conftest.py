"""Shared test fixtures"""

import pytest


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    for name, text in (("header.spice", "* tt\n"), ("cells.spice", "* cells\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture(autouse=True)
def shared_runs_store(tmp_path_factory, monkeypatch):
    """Every test keeps the outcomes of shared runs in a folder of its own, never in build/shared."""
    from bench import shared_runs

    monkeypatch.setattr(shared_runs, "FOLDER", tmp_path_factory.mktemp("shared"))
