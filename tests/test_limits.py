# ---------------------------------------------------------------------------
# test_limits.py  Rows, corners and limits as text, on known files
# ---------------------------------------------------------------------------

import pytest

from havel import limits


@pytest.mark.parametrize("row, text", [
    ({"min": 3, "max": 3}, "exactly 3"),
    ({"min": 0.04, "max": 9, "unit": "us"}, "0.04 to 9 us"),
    ({"max": 0}, "at most 0"),
    ({"min": 10}, "at least 10"),
    ({"max": 0.4, "unit": "uA", "corners": ["tt"]}, "at most 0.4 uA"),
])
def test_limit_text(row, text):
    assert limits.limit_text(row) == text


def test_limit_text_form_and_corners():
    row = {"max": 0.123456, "unit": "uA", "corners": ["tt", "ff_hot"]}
    assert limits.limit_text(row, form="{:.4g}", corners=True) == "at most 0.1235 uA (tt, ff_hot only)"


def test_later_file_replaces_by_name(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text('[[spec]]\nname = "x"\nmax = 1\n[[spec]]\nname = "y"\nmin = 2\n')
    second.write_text('[[spec]]\nname = "x"\nmax = 5\n[[corner]]\nname = "tt"\n')
    assert [row["name"] for row in limits.entries((first, second), "spec")] == ["x", "y", "x"]
    assert limits.by_name((first, second), "spec")["x"]["max"] == 5
    assert list(limits.by_name((first, second), "corner")) == ["tt"]


def test_unreadable_file_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[[spec]\n")
    with pytest.raises(limits.LimitsError, match="broken.toml"):
        limits.entries((broken,), "spec")
    with pytest.raises(limits.LimitsError, match="missing.toml"):
        limits.entries((tmp_path / "missing.toml",), "spec")
