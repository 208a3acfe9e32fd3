import pytest

from ucpad import record
from ucpad.errors import InputError
from ucpad.record import COUNT, FLAG, NUMBER, TEXT, IfPresent, ListOf, OrNone, TableOf

SHAPE = {
    "name": TEXT,
    "count": COUNT,
    "value": OrNone(NUMBER),
    "met": FLAG,
    "rows": ListOf({"r": COUNT}),
    "extra": IfPresent(TableOf(NUMBER), needs=("unit",)),
    "unit": IfPresent(TEXT),
}

GOOD = {"name": "A", "count": 2, "value": None, "met": False, "rows": [{"r": 1}]}


def test_report_with_the_shape_has_no_problems():
    assert record.shape_problems(GOOD, SHAPE) == []
    assert record.shape_problems(dict(GOOD, extra={"x": 1.5}, unit="fF", value=0), SHAPE) == []


@pytest.mark.parametrize("change, words", [
    (dict(count=True), "count is not a count (a boolean)"),
    (dict(count=2.0), "count is not a count (a number)"),
    (dict(met=0), "met is not a boolean (a number)"),
    (dict(value="1"), "value is not a number (a string)"),
    (dict(rows={}), "rows is not a list (an object)"),
    (dict(rows=[{"r": 1}, {}]), "rows[1].r is missing"),
    (dict(rows=[]), "rows is empty"),
    (dict(extra={"x": 1.0}), "unit is missing"),
    (dict(extra={"x": None}, unit="fF"), "extra.x is not a number (null)"),
])
def test_entry_off_the_shape_is_named(change, words):
    assert record.shape_problems(dict(GOOD, **change), SHAPE) == [words]


def test_report_that_is_not_an_object_is_named():
    assert record.shape_problems([], SHAPE) == ["the report is not an object (a list)"]


def test_check_names_cell_file_and_at_most_five_entries(tmp_path):
    path = tmp_path / "report.json"
    wrong = {"cell": "C", "rows": [{"r": str(k)} for k in range(7)]}
    with pytest.raises(InputError) as info:
        record.check_shape(path, wrong, {"cell": TEXT, "rows": ListOf({"r": COUNT})}, "C",
                           "reduce")
    message = str(info.value)
    assert message.startswith(f"C: {path}: rows[0].r is not a count")
    assert "rows[4].r" in message and "rows[5].r" not in message and "and 2 more" in message


def test_report_of_another_cell_fails():
    with pytest.raises(InputError, match="cell is 'D'"):
        record.check_shape("report.json", {"cell": "D"}, {"cell": TEXT}, "C", "extract")
