import json

import numpy as np
import pytest

from volpin import cards, model
from volpin.cards import CardError
from volpin.model import BRANCH, PARAMETERS

from tests.test_model import KNOWN


def card_set():
    return {corner: dict(KNOWN, dvt=KNOWN["dvt"] + 0.01 * index) for index, corner in enumerate(cards.CORNERS)}


def write(tmp_path, text):
    path = tmp_path / "volpin_cards.spice"
    path.write_text(text)
    return path


def test_a_written_card_set_reads_back(tmp_path):
    path = write(tmp_path, cards.card_text(card_set()))
    read = cards.read_cards(path)
    assert set(read) == set(cards.CORNERS)
    for corner, params in card_set().items():
        assert read[corner] == pytest.approx(params, rel=1e-9)
    assert cards.card_for("ss_0C_1v60", path)["dvt"] == pytest.approx(KNOWN["dvt"] + 0.01)


def test_the_file_says_it_is_generated():
    lines = cards.card_text(card_set()).splitlines()
    assert all(line.startswith("*") for line in lines[:3])
    assert "make cards" in lines[1] and "Do not edit" in lines[3]


def test_the_committed_card_set_holds_every_corner():
    text = cards.CARD_FILE.read_text()
    assert text.startswith(cards.HEADER)
    committed = cards.product_cards()
    for corner in cards.CORNERS:
        assert set(committed[corner]) == set(PARAMETERS)


def test_every_committed_card_carries_the_curvature_branch():
    temps = np.array([0.0, 27.0, 70.0])
    for corner, params in cards.product_cards().items():
        assert params["s1_curv"] == pytest.approx(6 / 0.22), corner
        share = model.branch_share(params, temps, 16, 1.8)
        assert np.all(np.diff(share) > 0) and 0.01 < share[0] and share[-1] < 0.2, corner
        assert model.mode_step(params, temps, 16, 1.8) == pytest.approx(-3.7e-3, abs=1e-3), corner


@pytest.mark.parametrize("name", BRANCH)
def test_a_card_without_a_branch_parameter_fails(tmp_path, name):
    lines = cards.card_text(card_set()).splitlines()
    dropped = [line for line in lines if not line.startswith(f"+ {name}=")]
    with pytest.raises(CardError, match=f"lacks {name}"):
        cards.read_cards(write(tmp_path, "\n".join(dropped)))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CardError, match="make cards"):
        cards.read_cards(tmp_path / "none.spice")
    with pytest.raises(CardError):
        cards.card_for("tt_27C_1v80", tmp_path / "none.spice")


def test_a_set_that_lacks_a_corner_fails(tmp_path):
    text = cards.card_text(card_set())
    start = text.index(".model volpin_ff_70C_2v00")
    path = write(tmp_path, text[:start])
    assert set(cards.read_cards(path)) == {"tt_27C_1v80", "ss_0C_1v60"}
    with pytest.raises(CardError, match="no card for ff_70C_2v00"):
        cards.card_for("ff_70C_2v00", path)
    with pytest.raises(CardError, match="ff_70C_2v00"):
        cards.product_cards(path)
    with pytest.raises(CardError, match="nokit_27C_1v80"):
        cards.card_for("nokit_27C_1v80", path)


@pytest.mark.parametrize("old, new", [
    ("+ dvt=", "+ dvt=x"),
    ("+ dvt=", "+ dvt = 1 2 "),
    ("+ line=", "+ lines="),
    (".model volpin_tt_27C_1v80 volpin", ".model volpin_tt_27C_1v80 bsim4"),
    (".model volpin_tt_27C_1v80 volpin", ".model volpin_nokit volpin"),
    (".model volpin_ss_0C_1v60 volpin", ".model volpin_tt_27C_1v80 volpin"),
    ("+ r_on=", "r_on="),
])
def test_a_malformed_card_fails(tmp_path, old, new):
    text = cards.card_text(card_set())
    assert old in text
    path = write(tmp_path, text.replace(old, new, 1))
    with pytest.raises(CardError):
        cards.read_cards(path)


def test_a_card_missing_a_parameter_or_holding_one_twice_fails(tmp_path):
    lines = cards.card_text(card_set()).splitlines()
    dropped = [line for line in lines if not line.startswith("+ r_on=")]
    with pytest.raises(CardError, match="lacks r_on"):
        cards.read_cards(write(tmp_path, "\n".join(dropped)))
    index = lines.index(next(line for line in lines if line.startswith("+ tref=")))
    doubled = lines[:index + 1] + [lines[index]] + lines[index + 1:]
    with pytest.raises(CardError, match="twice"):
        cards.read_cards(write(tmp_path, "\n".join(doubled)))


def test_collect_reads_each_corner_of_a_run(tmp_path):
    for corner, params in card_set().items():
        folder = tmp_path / "spec" / cards.BENCH / corner
        folder.mkdir(parents=True)
        (folder / cards.PARAMETERS_FILE).write_text(json.dumps(params))
    assert cards.collect(tmp_path)["ff_70C_2v00"] == card_set()["ff_70C_2v00"]
    (tmp_path / "spec" / cards.BENCH / "ss_0C_1v60" / cards.PARAMETERS_FILE).unlink()
    with pytest.raises(CardError):
        cards.collect(tmp_path)
    with pytest.raises(CardError, match="no fit for"):
        cards.card_text({"tt_27C_1v80": KNOWN})


def test_collect_joins_the_sign_off_and_skewed_runs(tmp_path):
    skewed = {"sf_27C_1v80", "fs_27C_1v80"}
    for corner, params in card_set().items():
        folder = tmp_path / ("skewed" if corner in skewed else "main") / "spec" / cards.BENCH / corner
        folder.mkdir(parents=True)
        (folder / cards.PARAMETERS_FILE).write_text(json.dumps(params))
    joined = cards.collect(tmp_path / "main", tmp_path / "skewed")
    assert set(joined) == set(cards.CORNERS)
    assert joined["fs_27C_1v80"] == card_set()["fs_27C_1v80"]
    with pytest.raises(CardError, match="0 fits for sf_27C_1v80"):
        cards.collect(tmp_path / "main")

    # a corner fitted in both runs is ambiguous
    twice = tmp_path / "main" / "spec" / cards.BENCH / "sf_27C_1v80"
    twice.mkdir(parents=True)
    (twice / cards.PARAMETERS_FILE).write_text(json.dumps(card_set()["sf_27C_1v80"]))
    with pytest.raises(CardError, match="2 fits for sf_27C_1v80"):
        cards.collect(tmp_path / "main", tmp_path / "skewed")
    with pytest.raises(CardError):
        cards.collect()
