"""OpenSTA reads the libraries"""

from pathlib import Path

import pytest

from lirem.prove import reading

CASES = Path(__file__).parent / "cases"


def test_committed_libraries_read_cleanly():
    paths = sorted(Path("lib").glob("*/*.lib"))
    assert paths, "no committed library under lib/"
    for path, cells in reading.read(paths):
        print(f"{path}: {cells} cells")
        assert cells >= 1


def test_library_with_an_unknown_template_fails():
    with pytest.raises(reading.ReadingError, match="did not read it cleanly"):
        list(reading.read([CASES / "unknown_template.lib"]))


def test_missing_file_and_empty_list_fail(tmp_path):
    with pytest.raises(reading.ReadingError, match="no such file"):
        list(reading.read([tmp_path / "none.lib"]))
    with pytest.raises(reading.ReadingError, match="no Liberty file"):
        list(reading.read([]))


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CASES / "unknown_template.lib").read_text().replace("cell (\"buffer\") {", "cell (\"buffer\") "))
    with pytest.raises(reading.ReadingError):
        list(reading.read([path]))
