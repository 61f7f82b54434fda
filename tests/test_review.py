"""The review table (doc/design_review.rst): every finding's row has its six cells in order, the
severity one of the three the page defines, so that an edit that drops or shifts a cell fails."""
import io
from pathlib import Path

import docutils.core
import pytest
from docutils import nodes

REVIEW = Path(__file__).resolve().parents[1] / "doc" / "design_review.rst"
SEVERITIES = {"blocking", "major", "minor"}


def rows(text):
    """[[cell text, ...], ...] of every list-table's body rows; fails on any docutils warning."""
    warnings = io.StringIO()
    doc = docutils.core.publish_doctree(text, settings_overrides={"warning_stream": warnings, "report_level": 2})
    if warnings.getvalue():
        raise ValueError(warnings.getvalue())
    out = []
    for table in doc.findall(nodes.table):
        for body in table.findall(nodes.tbody):
            for row in body.children:
                out.append([c.astext().strip() for c in row.children if isinstance(c, nodes.entry)])
    return out


def bad_rows(text):
    """The IDs of rows whose cells are not: ID, finding, severity, fix, test or run, state."""
    return [r[0] if r else "?" for r in rows(text)
            if len(r) != 6 or r[2] not in SEVERITIES or not all(r)]


def test_review_rows_have_their_cells():
    found = rows(REVIEW.read_text())
    ids = [r[0] for r in found]
    assert len(found) > 20 and len(ids) == len(set(ids))
    assert bad_rows(REVIEW.read_text()) == []


def test_a_row_missing_its_severity_is_refused():
    text = REVIEW.read_text()
    start = text.index("   * - S4\n")
    head, rest = text[:start], text[start:]
    assert "\n     - major\n" in rest
    broken = head + rest.replace("\n     - major\n", "\n", 1) \
        .replace("\n   * - S5\n", "\n\n     - open\n   * - S5\n", 1)
    assert "S4" in bad_rows(broken)


def test_a_garbled_table_fails():
    with pytest.raises(ValueError):
        rows(".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - c\n")
