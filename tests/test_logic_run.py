"""Logic bench result readers"""

from pathlib import Path

import pytest

from tb.run import read_reset, read_results

CASES = Path(__file__).parent / "cases" / "logic"


def test_results_keep_each_case_and_its_failure():
    cases = read_results(CASES / "results_mixed.xml")
    assert [name for name, _ in cases] == ["cold_start_to_run", "ratio_steps", "bus_errors"]
    assert cases[0][1] is None
    assert "41666 ps" in cases[1][1]
    assert cases[2][1] == "Timer argument time must be positive"
    assert sum(text is not None for _, text in cases) == 2


@pytest.mark.parametrize("name", ["results_skipped.xml", "results_empty.xml",
                                  "results_garbled.xml", "results_missing.xml"])
def test_results_that_cannot_be_judged_fail(name):
    with pytest.raises(SystemExit):
        read_results(CASES / name)


def test_reset_report_counts_unknown_outputs():
    states, total = read_reset(CASES / "reset_good.json")
    assert total == 2
    assert states["RUN"] == ["dac", "inj_en"]


@pytest.mark.parametrize("name", ["reset_wrong_total.json", "reset_no_total.json",
                                  "reset_missing.json", "results_garbled.xml"])
def test_reset_reports_that_do_not_add_up_fail(name):
    with pytest.raises(SystemExit):
        read_reset(CASES / name)


class Level:
    def __init__(self, known):
        self.is_resolvable = known


class Port:
    def __init__(self, known):
        self.value = Level(known)


def test_reset_test_names_each_unknown_output():
    from tb.drivers import OUTPUTS
    from tb.test_reset import unknown_outputs

    class Logic:
        pass

    logic = Logic()
    for name in OUTPUTS:
        setattr(logic, name, Port(name not in ("dac", "pfd_hold")))
    assert unknown_outputs(logic) == ["pfd_hold", "dac"]
    for name in OUTPUTS:
        setattr(logic, name, Port(True))
    assert unknown_outputs(logic) == []
