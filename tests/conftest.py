import signal
from functools import lru_cache
from pathlib import Path

import pytest

from ifmux_forge import synthesis
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]


@lru_cache(maxsize=None)
def synthesised(name):
    """A catalogue cell synthesised once per test run; routing takes seconds, so tests share it."""
    return synthesis.synth(ROOT / f"cells/{name}.cir", Rules.load(ROOT / "rules/sg13g2.toml"),
                           ROOT / "templates/sg13g2_row.toml", ROOT / "cells/catalogue.toml")


@pytest.fixture(scope="session")
def einvn():
    return synthesised("einvn_1")


@pytest.fixture(scope="session")
def fsf1():
    return synthesised("fsf1_1")


@pytest.fixture
def sigint_default():
    """SIGINT raises KeyboardInterrupt as in a terminal, also where the test run was started with it ignored."""
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)
