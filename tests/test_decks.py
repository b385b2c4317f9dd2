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


def test_param_set_on_its_own_line():
    deck = ".param code=12\n.param codes=3\nv1 a 0 {code}\n"
    assert decks.set_param(deck, "code", 21) == ".param code=21\n.param codes=3\nv1 a 0 {code}\n"


@pytest.mark.parametrize("deck", ["v1 a 0 1\n", ".param code=12\n.param code=13\n"])
def test_param_missing_or_repeated_fails(deck):
    with pytest.raises(decks.RunError):
        decks.set_param(deck, "code", 21)


def tiny_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return {"directory": tmp_path, "header": header}


def test_figure_named_for_errors_is_read(tmp_path):
    body = 'v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet n = 2*v(a)\necho "code_errors = $&n"\n.endc\n.end\n'
    figures, _ = decks.run_deck("tiny", "tiny: one resistor", body, tiny_run(tmp_path), "")
    assert figures["code_errors"] == 2


def test_ngspice_error_fails_the_deck(tmp_path):
    body = 'v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet n = 2*v(nowhere)\necho "n = $&n"\n.endc\n.end\n'
    with pytest.raises(decks.RunError):
        decks.run_deck("tiny", "tiny: one resistor", body, tiny_run(tmp_path), "")
