import pytest

from benches import deck


@pytest.fixture(autouse=True)
def own_slot_folder(tmp_path_factory, monkeypatch):
    """Each test's ngspice slots in a folder of its own, apart from any bench that runs on the machine meanwhile"""
    monkeypatch.setattr(deck, "SLOT_FOLDER", tmp_path_factory.mktemp("slots"))
