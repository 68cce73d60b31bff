from pathlib import Path

import pytest

from borlap.blocks import integrator, schematic

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """The symbols of the cells the integrators place, as the Makefile writes them."""
    folder = tmp_path_factory.mktemp("views")
    for name in integrator.ARRAYS:
        integrator.placed_cells(name, folder)
    return folder


@pytest.mark.parametrize("name", [*schematic.MODULES, *integrator.ARRAYS])
def test_committed_schematic_is_what_the_tables_draw(views, name):
    sheet, box = schematic.draw(name, views)
    assert (ROOT / "xschem" / f"{name}.sch").read_text() == sheet
    assert (ROOT / "xschem" / f"{name}.sym").read_text() == box


def test_a_part_whose_symbol_lacks_a_port_fails(tmp_path, views):
    for path in views.glob("*.sym"):
        text = path.read_text()
        if path.name.startswith("tgate_wn1p0_wp3p0"):
            text = "\n".join(line for line in text.splitlines() if "name=ENB " not in line) + "\n"
        (tmp_path / path.name).write_text(text)
    with pytest.raises(ValueError, match="ENB"):
        schematic.draw("int1", tmp_path)
