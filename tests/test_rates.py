import json

import pytest

from line import rates


def budget(tmp_path, entries):
    path = tmp_path / "budget.json"
    path.write_text(json.dumps({"rates": entries}))
    return path


def test_ui_of_each_rate():
    assert rates.ui("full") == 1e-9
    assert rates.ui("half") == 2e-9
    with pytest.raises(rates.RateError):
        rates.ui("quarter")


def test_boost_code_of_each_rate(tmp_path):
    path = budget(tmp_path, {"full": {"ui_s": 1e-9, "boost_code": 6}, "half": {"ui_s": 2e-9, "boost_code": 4}})
    assert rates.boost_code("full", path) == 6
    assert rates.boost_code("half", path) == 4


@pytest.mark.parametrize("entries", [
    {"full": {"ui_s": 1e-9, "boost_code": 6}},
    {"half": {"ui_s": 1e-9, "boost_code": 4}},
    {"half": {"ui_s": 2e-9, "boost_code": 8}},
    {"half": {"ui_s": 2e-9, "boost_code": True}},
    {"half": {"ui_s": 2e-9}},
])
def test_boost_code_missing_garbled_or_of_the_other_rate_fails(tmp_path, entries):
    with pytest.raises(rates.RateError):
        rates.boost_code("half", budget(tmp_path, entries))


def test_boost_code_without_a_budget_fails(tmp_path):
    with pytest.raises(rates.RateError):
        rates.boost_code("full", tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(rates.RateError):
        rates.boost_code("full", garbled)


def test_committed_budget_holds_both_rates():
    assert rates.boost_code("full") in range(8)
    assert rates.boost_code("half") in range(8)
