"""Unit tests run as at typical where a bench reads its corner from signoff's environment."""
import pytest


@pytest.fixture(autouse=True)
def typical_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
