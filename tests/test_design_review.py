from pathlib import Path

import pytest

from review_table import TableError, check_files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def test_review_table_holds_every_finding():
    rows = check_files(ROOT / "doc/design_review.rst", ROOT / "signoff/pending", ROOT)
    assert [row[0].split(".")[0] for row in rows] == [f"R{number}" for number in range(1, 26)]


def test_good_case():
    rows = check_files(CASES / "review_good.rst", CASES / "review_pending", ROOT)
    assert len(rows) == 2
    assert rows[0][1] == "The copy keeps the clean GDS, so the check passes."
    assert rows[1][2] == "medium"


@pytest.mark.parametrize("case, message", [
    ("review_empty_cell", "R1: the cell 'Fix or reason for none' is empty"),
    ("review_missing_pending", "R2: pending row rectifier:spec:efficiency_1v0 is not in the pending list"),
    ("review_missing_test", "R1: tests/test_nothing.py does not exist"),
    ("review_garbled", "line 23: not part of a table row"),
    ("review_four_cells", "row 2 has 4 cells, expected 5"),
    ("review_bad_severity", "R2: severity 'severe' is none of high, medium, low"),
    ("review_bad_number", "row 2: the finding must start with R2."),
    ("review_no_table", "expected one list-table, found 0"),
])
def test_bad_cases_fail(case, message):
    with pytest.raises(TableError, match=message.replace(".", r"\.")):
        check_files(CASES / f"{case}.rst", CASES / "review_pending", ROOT)


def test_missing_files_fail(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        check_files(tmp_path / "design_review.rst", CASES / "review_pending", ROOT)
    with pytest.raises(TableError, match="cannot read"):
        check_files(CASES / "review_good.rst", tmp_path / "pending", ROOT)
