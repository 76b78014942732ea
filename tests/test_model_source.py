import pytest

from lockhalfstep.spice import BenchError
from lockhalfstep import modelbench as bench

SCHEMATIC = {
    "halfstep": "* halfstep\n.subckt halfstep vdd vss ckp ckn modin half rst out\nXM1 a b c d e\n.ends halfstep\n",
    "strobe": "* strobe\n.subckt strobe vdd vss ckp ckn in run rst div\nXM1 a b c d e\n.ends strobe\n",
    "phasebuf": "* phasebuf\n.subckt phasebuf vdd vss in ph tap\nXM1 a b c d e\n.ends phasebuf\n",
}


def netlist(**parts):
    cells = dict(SCHEMATIC, **parts)
    return "* The cells of bench model\n" + "".join(cells.values())


def extracted(name, by="Magic"):
    return f"* {name}, extracted by {by}\n.subckt {name} vdd vss\nX0 a b c d e\nCw0 a b 1e-15\n.ends {name}\n"


def test_all_schematic():
    assert bench.spur_source(netlist()) == "the model, with the schematic 1/1.5 cell, strobe and taps"


@pytest.mark.parametrize("by", ["Magic", "the project"])
def test_extracted_cell_alone(by):
    text = netlist(halfstep=extracted("halfstep", by))
    assert bench.extracted_cells(text) == {"halfstep"}
    assert bench.spur_source(text) == ("the model, with the extracted 1/1.5 cell and the schematic "
                                       "strobe and taps")


def test_extracted_cell_and_strobe():
    text = netlist(halfstep=extracted("halfstep"), strobe=extracted("strobe"))
    assert bench.spur_source(text) == ("the model, with the extracted 1/1.5 cell and strobe and the "
                                       "schematic taps")


def test_a_missing_part_fails():
    text = netlist()
    with pytest.raises(BenchError, match="strobe"):
        bench.spur_source(text.replace(SCHEMATIC["strobe"], ""))
    with pytest.raises(BenchError):
        bench.spur_source("")
