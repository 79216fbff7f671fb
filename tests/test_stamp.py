import pytest

from tubrik.size.stamp import FIRST_LINE, main


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spec.toml").write_text("trials = 600\n")
    (tmp_path / "sizing.py").write_text("x = 1\n")
    return ["spec.toml", "sizing.py"]


def test_unchanged_inputs_skip_the_run(inputs, capsys):
    assert main(["write", "stamp", *inputs]) == 0
    assert main(["check", "stamp", *reversed(inputs)]) == 0


def test_one_changed_byte_runs_it_again_and_names_the_file(inputs, capsys):
    main(["write", "stamp", *inputs])
    with open("spec.toml", "a") as handle:
        handle.write(" ")
    assert main(["check", "stamp", *inputs]) == 1
    assert "changed since stamp: spec.toml" in capsys.readouterr().out


def test_a_file_time_alone_changes_nothing(inputs):
    import os
    main(["write", "stamp", *inputs])
    os.utime("sizing.py", (1, 1))
    assert main(["check", "stamp", *inputs]) == 0


def test_an_input_added_or_dropped_runs_it_again(inputs, capsys):
    main(["write", "stamp", inputs[0]])
    assert main(["check", "stamp", *inputs]) == 1
    main(["write", "stamp", *inputs])
    assert main(["check", "stamp", inputs[0]]) == 1
    assert "sizing.py" in capsys.readouterr().out


def test_no_stamp_runs_it(inputs, capsys):
    assert main(["check", "stamp", *inputs]) == 1
    assert "no stamp" in capsys.readouterr().out


def test_no_stamp_and_a_missing_input_fails(inputs):
    assert main(["check", "stamp", *inputs, "gone.py"]) == 2


@pytest.mark.parametrize("body", ["# another first line\n", FIRST_LINE + "\nnot-a-digest  spec.toml\n",
                                  FIRST_LINE + "\n" + "0" * 64 + "\n"])
def test_garbled_stamp_fails(inputs, body, capsys):
    with open("stamp", "w") as handle:
        handle.write(body)
    assert main(["check", "stamp", *inputs]) == 2
    assert "stamp:" in capsys.readouterr().err


def test_missing_input_fails(inputs, capsys):
    assert main(["write", "stamp", *inputs, "gone.py"]) == 2
    assert "gone.py" in capsys.readouterr().err
