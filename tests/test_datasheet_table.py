import os
import sys

import pytest

import figure_script

sys.path.insert(0, os.path.join(figure_script.ROOT, "tools"))
from datasheet_table import MARKERS, ResultError, write_tables  # noqa: E402


def document(markdown, parts, body="old"):
    lines = ["Text before."]
    for part in parts:
        begin, end = (marker.format(part=part) for marker in MARKERS[markdown])
        lines += [begin, "", body, "", end, "Text between."]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("markdown", [False, True])
def test_tables_replace_what_stood_between_their_markers(tmp_path, markdown):
    path = tmp_path / "doc.txt"
    path.write_text(document(markdown, ["analog", "logic"]))
    write_tables(str(path), {"analog": "A1\nA2", "logic": "L1"}, markdown)
    text = path.read_text()
    assert "old" not in text
    assert text.count("Text between.") == 2 and text.startswith("Text before.\n")
    begin, end = (marker.format(part="analog") for marker in MARKERS[markdown])
    assert f"{begin}\n\nA1\nA2\n\n{end}" in text
    write_tables(str(path), {"analog": "A1\nA2", "logic": "L1"}, markdown)
    assert path.read_text() == text


@pytest.mark.parametrize("parts", [["analog"], ["analog", "logic", "logic"]])
def test_a_table_without_exactly_one_place_fails(tmp_path, parts):
    path = tmp_path / "doc.txt"
    original = document(False, parts)
    path.write_text(original)
    with pytest.raises(ResultError):
        write_tables(str(path), {"analog": "A", "logic": "L"}, False)
    assert path.read_text() == original
