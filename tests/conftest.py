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

