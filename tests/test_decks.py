import pytest

from benches import decks

MODEL = '.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/rtl/boclin_tune.sv"]'


def test_root_file_linked_into_the_run_folder(tmp_path):
    body = decks.root_files(f"x\n{MODEL}\n", tmp_path)
    assert 'sim_args=["./cosim0"]' in body and "$ROOT" not in body
    assert (tmp_path / "cosim0").resolve() == decks.ROOT / "rtl" / "boclin_tune.sv"


def test_each_root_file_gets_its_own_link(tmp_path):
    second = MODEL.replace("boclin_tune.sv", "synth.tcl")
    body = decks.root_files(f"{MODEL}\n{second}\n", tmp_path)
    assert body.index("./cosim0") < body.index("./cosim1")
    assert (tmp_path / "cosim1").resolve() == decks.ROOT / "rtl" / "synth.tcl"
    decks.root_files(f"{second}\n", tmp_path)
    assert (tmp_path / "cosim0").resolve() == decks.ROOT / "rtl" / "synth.tcl"


def test_missing_root_file_fails(tmp_path):
    with pytest.raises(decks.RunError):
        decks.root_files(MODEL.replace("boclin_tune.sv", "no_such.vvp"), tmp_path)


def test_deck_without_root_files_unchanged(tmp_path):
    assert decks.root_files("x\nv1 a 0 1\n", tmp_path) == "x\nv1 a 0 1\n"
    assert not list(tmp_path.iterdir())
