"""overrowlint.unmet: a figure passes if met, or if UNMET.md lists it with the value measured now."""
import pytest

from overrowlint import unmet
from overrowlint.errors import InputError

TABLE = """# Figures not yet met
| figure | target | measured now | checked in |
|---|---|---|---|
| `x__slack_ns` slack of something | >= 0 ns | -0.451 ns | tests/x |
"""


@pytest.fixture
def md(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(TABLE)
    return p


def test_owed_with_todays_value(md):
    assert unmet.judge("x__slack_ns", False, -0.45136, md)[0] == "OWED"


def test_listed_with_another_value_fails(md):
    assert unmet.judge("x__slack_ns", False, -0.46, md)[0] == "FAIL"


def test_met_but_listed_fails(md):
    assert unmet.judge("x__slack_ns", True, 0.2, md)[0] == "FAIL"


def test_unmet_and_unlisted_fails(md):
    assert unmet.judge("y__other", False, -1.0, md)[0] == "FAIL"


def test_met_and_unlisted_passes(md):
    assert unmet.judge("y__other", True, 1.0, md)[0] == "PASS"


def test_row_without_figure_name_is_input_error(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(TABLE + "| no name | 1 | 2 | 3 |\n")
    with pytest.raises(InputError):
        unmet.rows(p)


def test_project_unmet_parses():
    for row in unmet.rows().values():
        assert row["target"] and row["measured"] and row["where"]
