import pathlib
import re

import docutils.core
import docutils.utils
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc/design_review.rst"
ROWS = [f"R{n}" for n in range(1, 14)] + ["S1", "S2", "T1", "T2", "T3", "T4"] + [f"U{n}" for n in range(1, 7)] + ["V1", "V2", "V3"] + [f"W{n}" for n in range(1, 6)]


def rows(text):
    document = docutils.core.publish_doctree(text, settings_overrides={"report_level": 2, "halt_level": 2})
    tables = [node for node in document.findall() if node.tagname == "table"]
    assert len(tables) == 1, f"{len(tables)} tables"
    body = [row for row in tables[0].findall() if row.tagname == "row"]
    return [[entry.astext() for entry in row.children] for row in body]


def test_the_review_table_renders_without_a_warning():
    table = rows(REVIEW.read_text())
    assert table[0] == ["No.", "Failing case", "Severity", "Fix, or the reason for none", "Test or run that covers it", "Status"]
    assert [row[0] for row in table[1:]] == ROWS
    assert all(row[2] in ("high", "medium") for row in table[1:])
    assert all(all(cell.strip() for cell in row) for row in table[1:])


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("   * - R5\n", "   * - R5\n     - an extra cell\n", 1),
    lambda text: text.replace("(``bobtau:stretch:jitter``).", "(``bobtau:stretch:jitter`).", 1),
], ids=["row_too_long", "open_literal"])
def test_a_broken_table_fails(broken):
    with pytest.raises(docutils.utils.SystemMessage):
        rows(broken(REVIEW.read_text()))


def test_every_open_key_the_table_names_is_pending():
    pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and not line.lstrip().startswith("#")}
    named = set(re.findall(r"``((?:bobtau|\*):[\w:*]+)``", REVIEW.read_text()))
    assert named and not named - pending, f"named in the table but not pending: {sorted(named - pending)}"


def test_project_documents_name_no_issue_number():
    files = [ROOT / "README.md", ROOT / "signoff/pending", *sorted((ROOT / "doc").rglob("*.md")), *sorted((ROOT / "doc").rglob("*.rst"))]
    found = [f"{path.relative_to(ROOT)}: {line.strip()}" for path in files for line in path.read_text().splitlines()
             if re.search(r"\bissues? ?#?\d", line, re.I)]
    assert not found, found
