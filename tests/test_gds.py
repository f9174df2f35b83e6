# ==========================================================================
# test_gds.py  strict reading of one GDS file
# ==========================================================================
import klayout.db as db
import pytest

from brila.gds import GdsError, read


def _write(path, *names):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def test_single_top_cell_is_taken(tmp_path):
    layout, top = read(_write(tmp_path / "one.gds", "only"))
    assert top.name == "only"


def test_named_cell_among_several(tmp_path):
    path = _write(tmp_path / "two.gds", "first", "second")
    layout, cell = read(path, "second")
    assert cell.name == "second"
    with pytest.raises(GdsError, match="2 top cells"):
        read(path)
    with pytest.raises(GdsError, match="holds no cell third"):
        read(path, "third")


def test_missing_text_and_truncated_files_fail(tmp_path):
    with pytest.raises(GdsError, match="does not exist"):
        read(tmp_path / "absent.gds")
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(GdsError, match="no HEADER record"):
        read(text)
    whole = _write(tmp_path / "whole.gds", "cut").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2 + 1])
    with pytest.raises(GdsError, match="cannot be read"):
        read(cut)


def test_file_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    with pytest.raises(GdsError, match="no top cell"):
        read(empty)
