import pytest

from nevtrim.convergence import case_margins, tightened

CONFIG = '''include = "x"
[spice]
options = "reltol=1e-4 bypass=1 rshunt=1e11"
init = ["set xtrtol=7"]
'''


def test_tightened_divides_reltol_and_chgtol_by_ten():
    text = tightened(CONFIG)
    assert 'options = "reltol=1e-05 rshunt=1e11 chgtol=1e-15"' in text
    assert text.startswith('include = "x"') and 'init = ["set xtrtol=7"]' in text
    again = tightened(text)
    assert "reltol=1e-06" in again and "chgtol=1e-16" in again


def test_tightened_needs_options_with_reltol():
    with pytest.raises(ValueError):
        tightened('include = "x"\n')
    with pytest.raises(ValueError):
        tightened('[spice]\noptions = "bypass=1"\n')


def test_case_margins_in_case_order():
    log = "\n".join(f"case{k}_mv = {10 - k}.5" for k in (3, 1, 2, 4, 5, 6, 8, 7)) + "\n"
    assert case_margins(log) == [9.5, 8.5, 7.5, 6.5, 5.5, 4.5, 3.5, 2.5]


def test_case_margins_with_a_missing_case_fail():
    log = "\n".join(f"case{k}_mv = 1" for k in range(1, 8)) + "\n"
    with pytest.raises(ValueError):
        case_margins(log)
    with pytest.raises(ValueError):
        case_margins(log + "case8_mv = garbled\n")


def test_case_margins_of_an_aborted_run_fail():
    log = "\n".join(f"case{k}_mv = 1" for k in range(1, 9)) + "\n"
    assert case_margins(log) == [1.0] * 8
    with pytest.raises(ValueError):
        case_margins("doAnalyses: TRAN:  Timestep too small; time = 2.7e-06\n" + log)
    with pytest.raises(ValueError):
        case_margins("Error: measure  q  find(AT) : out of interval\n" + log)
