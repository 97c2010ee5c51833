# Verilog models
from rugged_swing import verilog


def test_models_have_function_and_power_pins():
    print("writing the Verilog models")
    text = verilog.model("rulv_inv_1")
    assert "module rulv_inv_1 (Y, A" in text and "not (Y, A);" in text
    assert "`ifdef USE_POWER_PINS" in text
    assert "buf (X, A);" in verilog.model("rulv_buf_2")


def test_unknown_cell_fails(tmp_path, capsys):
    assert verilog.main(["nokit_inv_1", "--out", str(tmp_path)]) == 1
    assert "no function known" in capsys.readouterr().err
