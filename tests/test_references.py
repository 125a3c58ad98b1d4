"""Bench reference tests"""

import pytest

from measure import MeasurementError, read_params, read_references
from tests.conftest import ROOT


def test_project_references():
    print("reading benches/references.inc")
    references = read_references(ROOT / "benches" / "references.inc")
    assert set(references) == {"vcm", "vcal", "vthr"}
    assert references["vcm"] - references["vcal"] == pytest.approx(0.050)


def test_suffixes_comments_and_continuation(tmp_path):
    print("reading an include with suffixes, comments and a continuation line")
    include = tmp_path / "references.inc"
    include.write_text("* test references\n.param vcm=850m vcal=0.80 ; step below vcm\n+ vthr = 1.225\n.param iref=10u\n")
    assert read_params(include) == pytest.approx({"vcm": 0.85, "vcal": 0.80, "vthr": 1.225, "iref": 1e-5})


def test_expression_is_refused(tmp_path):
    print("refusing an expression in place of a number")
    include = tmp_path / "references.inc"
    include.write_text(".param vcm=0.85 vcal={vcm-0.05} vthr=1.225\n")
    with pytest.raises(MeasurementError):
        read_params(include)


def test_missing_reference(tmp_path):
    print("refusing an include without vthr")
    include = tmp_path / "references.inc"
    include.write_text(".param vcm=0.85 vcal=0.80\n")
    with pytest.raises(MeasurementError, match="vthr"):
        read_references(include)
