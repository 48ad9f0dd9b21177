import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET = ROOT / "model" / "budget.json"

# UI of each line rate; the bench clocks run at 1 / UI and the word clock at 1 / (8 UI)
UI_S = {"full": 1e-9, "half": 2e-9}
CODES = 8


class RateError(Exception):
    pass


def ui(rate):
    if rate not in UI_S:
        raise RateError(f"no line rate {rate!r}; the rates are " + ", ".join(UI_S))
    return UI_S[rate]


def boost_code(rate, path=BUDGET):
    """The boost code that the budget chose for the rate, which the model and the transistor deck both use."""
    ui(rate)
    try:
        entry = json.loads(Path(path).read_text())["rates"][rate]
        code, written_ui = entry["boost_code"], entry["ui_s"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RateError(f"no boost code for rate {rate} in {path}: {error!r}") from error
    if isinstance(code, bool) or not isinstance(code, int) or code not in range(CODES):
        raise RateError(f"boost code {code!r} for rate {rate} in {path} is out of range")
    if written_ui != UI_S[rate]:
        raise RateError(f"{path} chose the {rate}-rate code for a UI of {written_ui} s, not {UI_S[rate]} s")
    return code
