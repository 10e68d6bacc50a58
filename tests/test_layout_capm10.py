import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech/klayout/drc/sky130A.lydrc"

spec = importlib.util.spec_from_file_location("capm10", ROOT / "layout" / "capm10.py")
capm10 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capm10)


def write_gds(path, shapes):
    """A one-cell GDS of 10 x 10 um capm at the origin and the given (layer, datatype, box) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(70, 20)).insert(db.DBox(-1, -1, 11, 11))
    cell.shapes(layout.layer(89, 44)).insert(db.DBox(0, 0, 10, 10))
    for layer, datatype, box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_clear_layout_passes(tmp_path):
    gds = write_gds(tmp_path / "clear.gds", [(64, 20, (12, 0, 15, 3)), (66, 20, (0, 10.5, 10, 10.7))])
    assert capm10.check(gds, DECK) == (0, 6)


def test_nwell_across_the_edge_fails(tmp_path):
    gds = write_gds(tmp_path / "nwell.gds", [(64, 20, (8, 2, 14, 6))])
    markers, _ = capm10.check(gds, DECK)
    # one marker for each edge of the well inside the plate
    assert markers == 3


@pytest.mark.parametrize("layer, datatype", [(65, 20), (65, 44), (66, 20)])
def test_device_layers_under_the_plate_fail(tmp_path, layer, datatype):
    gds = write_gds(tmp_path / "inside.gds", [(layer, datatype, (2, 2, 4, 3)), (layer, datatype, (6, 9, 7, 12))])
    markers, _ = capm10.check(gds, DECK)
    # four edges of the shape inside the plate, three of the one across its edge
    assert markers == 7


def test_command_exit_codes(tmp_path, monkeypatch):
    clear = write_gds(tmp_path / "clear.gds", [])
    straddled = write_gds(tmp_path / "poly.gds", [(66, 20, (-1, 5, 1, 5.2))])
    for gds, code in ((clear, 0), (straddled, 1), (tmp_path / "missing.gds", 2)):
        monkeypatch.setattr("sys.argv", ["capm10.py", str(gds), "--deck", str(DECK)])
        assert capm10.main() == code


def test_missing_layout_fails(tmp_path):
    with pytest.raises(capm10.CheckError, match="no layout"):
        capm10.check(tmp_path / "missing.gds", DECK)


def test_deck_without_the_rule_fails(tmp_path):
    deck = tmp_path / "deck.lydrc"
    deck.write_text("<klayout-macro><text>poly = polygons(66, 20)\nif FEOL\n"
                    'poly.width(0.15).output("poly.1a", "poly")\nend\n</text></klayout-macro>')
    with pytest.raises(capm10.CheckError, match="do not cover"):
        capm10.rule_script(capm10.deck_text(deck))


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "deck.lydrc"
    deck.write_text("<klayout-macro><text>capm = polygons(89, 44")
    with pytest.raises(capm10.CheckError, match="cannot read"):
        capm10.deck_text(deck)


def test_rule_lines_run_on_one_thread():
    text = ("<klayout-macro><text>threads(4)\ncapm = polygons(89, 44)\nif FEOL\n"
            + "".join(f'capm.and({layer}).edges.not(capm.edges).output("capm.10", "x")\n'
                      for layer in ("nwell", "diff", "tap", "poly"))
            + 'capm.width(1.0).output("capm.1", "y")\nend\n</text></klayout-macro>')
    script, count = capm10.rule_script(text.split("<text>")[1].split("</text>")[0])
    assert count == 4
    assert "threads(1)" in script and "threads(4)" not in script
    assert '"capm.1"' not in script


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "report.lyrdb"
    report.write_text("<report-database><categories/>")
    with pytest.raises(capm10.CheckError, match="cannot read"):
        capm10.count_markers(report)
    report.write_text("<other/>")
    with pytest.raises(capm10.CheckError, match="no KLayout report"):
        capm10.count_markers(report)
