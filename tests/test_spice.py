"""SPICE netlists and ngspice runs"""

import pytest

from lusgen.spice import logical_lines, run_batch


class RunError(RuntimeError):
    pass


def fake(tmp_path, body):
    program = tmp_path / "fake_ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


def test_output_and_log_of_a_run(tmp_path):
    print("checking that a run returns its output, keeps a log and sets one thread")
    program = fake(tmp_path, "echo value = 1.5")
    output = run_batch("* deck\n.end\n", tmp_path / "run", "deck.cir", program)
    assert "value = 1.5" in output
    assert (tmp_path / "run" / "deck.log").read_text() == output
    settings = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in settings and "set ngbehavior=hsa" in settings


def test_exit_status_fails_with_the_log_tail(tmp_path):
    print("checking that a non-zero exit raises the given error with the status and the tail")
    program = fake(tmp_path, "echo 'Fatal error: no model'\nexit 3")
    with pytest.raises(RunError, match="status 3(.|\n)*no model"):
        run_batch("* deck\n.end\n", tmp_path / "run", "deck.cir", program, error=RunError)


def test_missing_program_fails(tmp_path):
    print("checking that a program that cannot start raises the given error")
    with pytest.raises(RunError, match="could not be started"):
        run_batch("* deck\n.end\n", tmp_path, "deck.cir", str(tmp_path / "none"), error=RunError)


def test_continuation_lines_join():
    print("checking that + lines join the line above and keep its number")
    assert logical_lines("X1 a b\n+ c\n* note\n") == [[1, "X1 a b c"], [3, "* note"]]


def test_init_without_one_thread_is_refused(tmp_path):
    print("checking that a .spiceinit without set num_threads=1 is refused, and one with it is kept")
    program = fake(tmp_path, "echo value = 1.5")
    with pytest.raises(RuntimeError, match="num_threads=1"):
        run_batch("* deck\n.end\n", tmp_path / "run", "deck.cir", program, init="set ngbehavior=hsa\n")
    run_batch("* deck\n.end\n", tmp_path / "kept", "deck.cir", program,
              init="set ngbehavior=hsa\nset num_threads=1\n")
    assert (tmp_path / "kept" / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
