import pytest

from diavern import logicbench


def test_a_case_line_gives_its_failures():
    log = "note at 3.2 us: lock\nFAIL at 4.0 us: x\nFAIL at 5.0 us: y\ncase lock failures 2\n"
    assert logicbench.case_failures("case_lock", log) == 2


def test_the_full_module_name_is_accepted():
    assert logicbench.case_failures("case_lock", "case case_lock failures 0\n") == 0


def test_a_missing_line_fails():
    with pytest.raises(logicbench.LogicBenchError, match="no result line"):
        logicbench.case_failures("case_lock", "FAIL at 4.0 us: x\n")


def test_a_garbled_line_fails():
    with pytest.raises(logicbench.LogicBenchError, match="no result line"):
        logicbench.case_failures("case_lock", "case lock failures two\n")


def test_a_line_of_another_case_fails():
    with pytest.raises(logicbench.LogicBenchError, match="another case"):
        logicbench.case_failures("case_lock", "case slip failures 0\n")


def test_two_lines_fail():
    with pytest.raises(logicbench.LogicBenchError, match="2 result lines"):
        logicbench.case_failures("case_lock", "case lock failures 0\ncase lock failures 1\n")


def test_a_time_out_fails_even_with_a_line():
    log = "time-out after 60001 reference cycles\ncase lock failures 0\n"
    with pytest.raises(logicbench.LogicBenchError, match="time-out"):
        logicbench.case_failures("case_lock", log)


def test_reset_count_is_read():
    assert logicbench.reset_unknown("reset outputs 347 unknown 12\n", 347) == 12
    assert logicbench.reset_unknown("reset outputs 347 unknown 0\n", 347) == 0


def test_reset_test_of_another_width_fails():
    with pytest.raises(logicbench.LogicBenchError, match="the top has 347"):
        logicbench.reset_unknown("reset outputs 300 unknown 0\n", 347)


def test_missing_or_garbled_reset_line_fails():
    for log in ("", "reset outputs 347 unknown\n", "reset outputs 347 unknown 400\n"):
        with pytest.raises(logicbench.LogicBenchError):
            logicbench.reset_unknown(log, 347)
