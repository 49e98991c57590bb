import pytest

from pllmeas import post_mux, post_xo_start

BENCHES = [(post_mux, "mux.txt"), (post_xo_start, "xo_start.txt")]


@pytest.mark.parametrize("module, data_file", BENCHES)
def test_missing_file_fails(tmp_path, monkeypatch, capsys, module, data_file):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert module.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert data_file in captured.err


@pytest.mark.parametrize("module, data_file", BENCHES)
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, module, data_file):
    (tmp_path / data_file).write_text("time v(x)\n0 0.7\n1e-9 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert module.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("module", [post_mux, post_xo_start])
def test_unset_folder_fails(monkeypatch, capsys, module):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert module.main() != 0
    assert capsys.readouterr().out == ""
