# Shared fixtures
import pytest


@pytest.fixture(scope="session")
def drawn():
    # draw every cell once, because loading the technology takes seconds
    from rugged_swing.layout.cells import GENERATORS

    return {name: generator() for name, generator in GENERATORS.items()}
