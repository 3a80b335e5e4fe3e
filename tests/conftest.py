import pytest

from bamquad import spice


@pytest.fixture(autouse=True)
def full_priority(monkeypatch):
    # a bench's main lowers its own priority, which would stay with the test process
    monkeypatch.setattr(spice, "yield_to_loop", lambda: None)
