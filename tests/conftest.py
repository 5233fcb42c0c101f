"""Shared test helpers"""

import importlib.util
import os

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


@pytest.fixture
def load_bench():
    """Import a bench script from benches/ by name, without running its main."""
    def load(name):
        spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(BENCHES, f"{name}.py"))
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        return bench
    return load
