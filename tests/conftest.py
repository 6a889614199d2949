"""Shared model builds"""

import pytest

from model import simulators


class Builds:
    """The model's testbench, built in a simulator when a test first asks for it, then shared."""

    def __init__(self, folders):
        self.folders = folders
        self.testbenches = {}
        self.failures = {}

    def get(self, simulator):
        # A build that failed is not tried again by every later test
        if simulator in self.failures:
            raise self.failures[simulator]
        if simulator not in self.testbenches:
            print(f"building the testbench in {simulator}, once for every test", flush=True)
            try:
                self.testbenches[simulator] = simulators.Testbench(simulator, self.folders.mktemp(simulator))
            except simulators.ModelError as error:
                self.failures[simulator] = error
                raise
        return self.testbenches[simulator]

    def all(self):
        return {simulator: self.get(simulator) for simulator in simulators.SIMULATORS}


@pytest.fixture(scope="session")
def builds(tmp_path_factory):
    return Builds(tmp_path_factory)
