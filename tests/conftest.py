"""Shared test fixtures"""

import pytest

from emrix.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit("tt")
