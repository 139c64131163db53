import shutil

import pytest


@pytest.fixture
def tool():
    """Path of a command on PATH; a missing command fails the test."""

    def find(name):
        path = shutil.which(name)
        if path is None:
            pytest.fail(f"{name} is not on PATH, so this check cannot run")
        return path

    return find
