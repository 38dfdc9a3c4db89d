"""Deck ground and solver tests."""
from pathlib import Path

import pytest

from linret.checks import decks
from linret.checks.decks import DeckError, check_deck, check_text

ROOT = Path(__file__).resolve().parents[1]
# A deck with every source on node 0 and no solver option, beside which each case is planted
CLEAN = (ROOT / "tests" / "cases" / "decks" / "clean.sp").read_text()


def test_every_deck_under_benches_ties_vss_to_node_0_and_leaves_the_solver_alone():
    found = decks.decks_under(ROOT / "benches")
    print(f"reading {len(found)} decks under benches/")
    problems = [str(p) for deck in found for p in check_deck(deck)]
    assert not problems, "\n".join(problems)


def test_a_clean_deck_has_no_problem():
    assert check_text(CLEAN, "clean.sp") == []


# Each planted line goes in after the clean deck's VDD source
@pytest.mark.parametrize("planted", [
    "VSS vss 0 0",
    "Vgnd VSS 0 dc 0",
    "vss_src 0 vss 0",
    "VSS vss gnd 0",
    "VSS vss 0",
    "VSS vss 0 DC=0",
    "VSS vss 0 0v",
    "VSS vssa 0 {0}",
    "VSS xdut.vss 0 0",
    "VSS\n+ vss 0 0",
    "VSS vss\n+ 0\n+ 0",
    "VSS vss 0 0 ; ground",
    ".option sparse",
    ".options reltol=1e-4 sparse",
    ".OPTION SPARSE",
])
def test_a_planted_vss_source_or_sparse_option_is_named_by_deck_and_line(planted):
    text = CLEAN.replace("VDD vdd 0 {vdd}\n", "VDD vdd 0 {vdd}\n" + planted + "\n")
    problems = check_text(text, "planted.sp")
    assert len(problems) == 1
    assert problems[0].deck == "planted.sp" and problems[0].line == 3
    assert str(problems[0]).startswith("planted.sp:3: ")


def test_sparse_selected_inside_the_control_block_is_named():
    text = CLEAN.replace("set num_threads=1", "option sparse")
    assert [p.line for p in check_text(text, "d.sp")] == [7]


@pytest.mark.parametrize("line", [
    "* VSS vss 0 0",
    "VREF vref 0 0",
    "VS vs 0 0",
    "VX xvss 0 0",
    "VSSL vss vdd 0",
    "ISS vss 0 1u",
    "RSS vss 0 1",
    ".options klu",
    "VGND gnd 0 0 $ VSS vss 0 0",
])
def test_lines_that_feed_no_vss_net_from_node_0_pass(line):
    text = CLEAN.replace("VDD vdd 0 {vdd}\n", "VDD vdd 0 {vdd}\n" + line + "\n")
    assert check_text(text, "d.sp") == []


def test_the_first_line_of_an_included_file_counts_and_a_title_does_not_fail():
    assert [p.line for p in check_text("VSS vss 0 0\nR1 a 0 1k\n", "inc.sp")] == [1]
    assert check_text("V bench\nR1 a 0 1k\n", "t.sp") == []


def test_statements_after_end_are_not_read():
    assert check_text(CLEAN + "VSS vss 0 0\n", "d.sp") == []


@pytest.mark.parametrize("text, says", [
    ("", "the deck is empty"),
    ("\n  \n", "the deck is empty"),
    ("* Included cells\n+ vss 0 0\n", "a continuation with no line before it"),
    ("Title\nVSS vss\n", "voltage source VSS without two nodes"),
    ("Title\n.control\nop\n", "a control block without .endc"),
    ("Title\n.endc\n", ".endc with no .control"),
    ("Title\n.control\n.control\n.endc\n", ".control inside a control block"),
])
def test_a_garbled_deck_fails_with_one_line(text, says):
    with pytest.raises(DeckError, match=says):
        check_text(text, "bad.sp")


def test_a_missing_or_undecodable_deck_or_an_empty_folder_fails(tmp_path):
    with pytest.raises(DeckError, match="no such deck"):
        check_deck(tmp_path / "none.sp")
    (tmp_path / "latin.sp").write_bytes(b"Title\n* \xe9\n")
    with pytest.raises(DeckError, match="not UTF-8"):
        check_deck(tmp_path / "latin.sp")
    (tmp_path / "empty").mkdir()
    with pytest.raises(DeckError, match="holds no deck"):
        decks.decks_under(tmp_path / "empty")
    with pytest.raises(DeckError, match="no such folder"):
        decks.decks_under(tmp_path / "none")


def test_command_names_each_problem_and_fails(tmp_path, capsys):
    (tmp_path / "good.sp").write_text(CLEAN)
    (tmp_path / "bad.sp").write_text(CLEAN.replace("VDD vdd 0 {vdd}\n", "VDD vdd 0 {vdd}\nVSS vss 0 0\n"))
    assert decks.main([str(tmp_path / "good.sp")]) == 0
    assert decks.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert f"{tmp_path / 'bad.sp'}:3: feeds vss from node 0" in out
    assert "decks: 2 decks read, 1 problems" in out


def test_command_with_a_missing_deck_fails_with_one_line(tmp_path, capsys):
    assert decks.main([str(tmp_path / "none.sp")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err == [f"decks: error: {tmp_path / 'none.sp'}: no such deck"]
