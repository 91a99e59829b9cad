# ==============================================================================
# test_weight_move.py - C1 move of the 13 Cu copy on made-up logs
# ==============================================================================

import pytest

import weight_move


def log(path, transistor, model, extra=""):
    path.write_text(f"cdac_w1 = 186.4400\nmsb_transistor_lsb = {transistor:.4f}\nmsb_model_lsb = {model:.4f}\n"
                    f"msb_procedure_lsb = {model:.4f}\nmsb_error_lsb = {abs(transistor - model):.4f}\n{extra}")
    return path


@pytest.mark.parametrize("copy, met", [(208.0, True), (208.375, True), (207.625, True), (208.625, False),
                                       (207.375, False), (224.0, False), (200.0, False)])
def test_move_of_one_unit(tmp_path, copy, met):
    tree = weight_move.figures(log(tmp_path / "tree.log", 192.0, 192.0))
    moved = weight_move.figures(log(tmp_path / "copy.log", copy, copy))
    move, error, ok = weight_move.judge(tree, moved)
    assert move == pytest.approx(copy - 192.0)
    assert error == pytest.approx(abs(copy - 208.0))
    assert ok is met


def test_runs_in_the_wrong_order_fail(tmp_path):
    tree = weight_move.figures(log(tmp_path / "tree.log", 192.0, 192.0))
    moved = weight_move.figures(log(tmp_path / "copy.log", 208.0, 208.0))
    assert weight_move.judge(moved, tree)[2] is False
    with pytest.raises(SystemExit):
        weight_move.main(tmp_path / "copy.log", tmp_path / "tree.log")


@pytest.mark.parametrize("model, met", [(208.5, True), (208.625, False), (207.375, False)])
def test_copy_must_agree_with_its_model(tmp_path, model, met):
    tree = weight_move.figures(log(tmp_path / "tree.log", 192.0, 192.0))
    moved = weight_move.figures(log(tmp_path / "copy.log", 208.0, model))
    assert weight_move.judge(tree, moved)[2] is met


def test_a_met_pair_prints_the_move(tmp_path, capsys):
    weight_move.main(log(tmp_path / "tree.log", 191.875, 192.0), log(tmp_path / "copy.log", 208.125, 208.0))
    out = capsys.readouterr().out
    assert "move_lsb = 16.2500" in out and "move_error_lsb = 0.2500" in out
    assert "copy_msb_error_lsb = 0.1250" in out


@pytest.mark.parametrize("text", ["", "msb_transistor_lsb = 192.0000\nmsb_model_lsb = 192.0000\n",
                                  "msb_transistor_lsb = 192.0000\nmsb_model_lsb = 192.0000\nmsb_error_lsb = nan\n",
                                  "msb_transistor_lsb = 19x\nmsb_model_lsb = 192.0000\nmsb_error_lsb = 0.0000\n"])
def test_a_missing_or_garbled_figure_fails(tmp_path, text):
    (tmp_path / "bad.log").write_text(text)
    with pytest.raises(SystemExit):
        weight_move.figures(tmp_path / "bad.log")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        weight_move.figures(tmp_path / "none.log")
