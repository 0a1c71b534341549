"""Labels of the simulated netlist."""

import pytest

from sokami import source

SCHEMATIC = "* rx_term\n.subckt rx_term A B\nR1 A B 1k\n.ends\n"
EXTRACTED = ("* rx_ctle1, extracted by Magic\n.subckt rx_ctle1 A B\nC1 A B 1f\n.ends rx_ctle1\n"
             "* rx_ctle2, extracted by Magic\n.subckt rx_ctle2 A B\nC1 A B 1f\n.ends rx_ctle2\n")


def test_schematic_alone():
    assert source.describe(SCHEMATIC) == "schematic"


def test_extracted_cells_in_order():
    assert source.extracted_cells(EXTRACTED + SCHEMATIC) == ["rx_ctle1", "rx_ctle2"]
    assert source.describe(EXTRACTED + SCHEMATIC) == "schematic, extracted rx_ctle1 and rx_ctle2"


def test_one_extracted_cell():
    text = EXTRACTED.split("* rx_ctle2")[0] + SCHEMATIC
    assert source.describe(text) == "schematic, extracted rx_ctle1"


def test_an_extracted_label_without_its_cell_fails():
    with pytest.raises(source.SourceError):
        source.describe("* rx_ctle1, extracted by Magic\n" + SCHEMATIC)


def test_an_empty_netlist_fails():
    with pytest.raises(source.SourceError):
        source.describe("")


def test_the_projects_own_extraction_counts_as_extracted():
    text = EXTRACTED.replace("extracted by Magic", "extracted by the project") + SCHEMATIC
    assert source.describe(text) == "schematic, extracted rx_ctle1 and rx_ctle2"
