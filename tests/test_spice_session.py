from pathlib import Path

import pytest

from evalsigma import kit
from evalsigma.spice import Session

pytestmark = pytest.mark.spice


def deck(resistance):
    return f"* rc {resistance}\nv1 a 0 dc 0.7\nr1 a b {resistance}\nc1 b 0 1f\n.end\n"


def circuits(session):
    return session.circuits()


def test_each_load_replaces_the_circuit(tmp_path):
    session = Session(tmp_path / "worker", kit.locate().osdi)
    for resistance in (1000, 1100, 1200):
        session.load(deck(resistance))
    assert circuits(session) == ["Current\t1\t* rc 1200"]
    session.reload()
    assert circuits(session) == ["Current\t1\t* rc 1200"]


def test_a_new_session_starts_with_no_circuit(tmp_path):
    first = Session(tmp_path / "first", kit.locate().osdi)
    first.load(deck(1000))
    first.load(deck(1100))
    assert circuits(Session(tmp_path / "second", kit.locate().osdi)) == []


def test_the_same_deck_is_not_loaded_again(tmp_path):
    session = Session(tmp_path / "worker", kit.locate().osdi)
    session.load(deck(1000))
    session.load(deck(1000))
    assert circuits(session) == ["Current\t1\t* rc 1000"]
