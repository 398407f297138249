"""Shared test fixtures"""

import shutil

import pytest


def need(tool):
    """A test that needs TOOL fails when it is missing, never skips."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")
