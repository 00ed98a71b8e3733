import os
import re
from pathlib import Path

import pytest
from pypdf import PdfReader

from ucan.rules import RULES_FILE, RuleError, Rules

DOCUMENT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf"


@pytest.fixture(scope="module")
def document_text():
    assert DOCUMENT.is_file(), "the kit's layout rules document is missing under PDK_ROOT"
    pages = PdfReader(DOCUMENT).pages
    return "\n".join(page.extract_text(extraction_mode="layout") for page in pages)


def first_value(text, rule):
    """The value on the first line of the document that opens with the rule's name."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == rule:
            for candidate in (line, lines[index + 1] if index + 1 < len(lines) else ""):
                numbers = re.findall(r"(?<![\w.])(\d+\.\d+)\s*$", candidate)
                if numbers:
                    return float(numbers[-1])
    raise AssertionError(f"rule {rule} is not in the layout rules document")


def test_every_rule_matches_the_document(document_text):
    rules = Rules()
    assert rules.names(), "the rule table is empty"
    for name in rules.names():
        assert rules(name) == first_value(document_text, name), name


def test_layers_match_the_layer_table(document_text):
    rules = Rules()
    purposes = {"": "drawing", "_pin": "pin", "_text": "text"}
    names = [name for name in rules.layer_names() if name != "prBoundary"]
    assert "Via1" in names and "Metal1_pin" in names
    for name in names:
        base, _, suffix = name.partition("_")
        purpose = purposes["_" + suffix if suffix else ""]
        number, datatype = rules.layer(name)
        pattern = rf"^\s*{base}\s+{purpose}\s+{number}\s+{datatype}\b"
        assert re.search(pattern, document_text, re.MULTILINE), name


def test_document_is_the_one_cited(document_text):
    # The layout text runs the title's words together (SG13G2LayoutRulesRev. 0.4), so spaces are left out of both.
    assert "".join(Rules().document.split()) in "".join(document_text.split())


def test_missing_rule_fails(tmp_path):
    text = RULES_FILE.read_text()
    cut = re.sub(r'\[rules\."Cnt\.f"\]\nvalue = [0-9.]+\nsection = "[^"]*"\n', "", text)
    assert cut != text
    path = tmp_path / "rules.toml"
    path.write_text(cut)
    rules = Rules(path)
    with pytest.raises(RuleError, match="Cnt.f is missing"):
        rules("Cnt.f")


def test_missing_layer_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(RULES_FILE.read_text().replace("GatPoly = [5, 0]\n", ""))
    with pytest.raises(RuleError, match="layer GatPoly is missing"):
        Rules(path).layer("GatPoly")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text(RULES_FILE.read_text().replace("[rules.\"Gat.a\"]", "[rules.\"Gat.a\""))
    with pytest.raises(RuleError, match="cannot be read"):
        Rules(path)


def test_absent_table_fails(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        Rules(tmp_path / "none.toml")


def test_wrong_value_is_caught(document_text, tmp_path):
    """The document comparison is itself able to fail."""
    assert first_value(document_text, "M1.b") == 0.18
    assert first_value(document_text, "M1.b") != 0.17
    with pytest.raises(AssertionError, match="not in the layout rules document"):
        first_value(document_text, "Zz.q")
