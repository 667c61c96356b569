import pytest

from apex_spread import decks, models, nominal
from apex_spread.netlists import Subckt
from apex_spread.runner import Runner

# 2 fF to ground and 1 fF to the supply: 3 fF of charge over swing on either edge
CELL = Subckt(name="capcell", ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"), devices=(),
              text=".subckt capcell A VGND VNB VPB VPWR Y\nC1 A VGND 2f\nC2 A VPWR 1f\nR1 Y VGND 1k\n.ends")


def test_pin_capacitance_by_hand(kit, tmp_path):
    include = models.generate(kit, "tt", tmp_path / "models")
    points = [decks.Point(name=f"c{edge}", pin="A", input_edge=edge, levels=(), slew=100e-12, load=1e-15,
                          window=1e-9) for edge in nominal.EDGES]
    deck = decks.CellDeck(cell="capcell", purpose="capacitance check", subckt=CELL, netlist_name="capcell",
                          netlist_sha256="0", include=include, ngspice="ngspice", inputs=["A"], outputs=["Y"],
                          vdd=1.8, temperature=25.0, points=points).render()
    outcome = Runner(tmp_path, jobs=1, progress_stream=None).run([deck])
    assert not outcome.failures, outcome.report()
    values = outcome.results[deck.sha256]["values"]

    setup = nominal.CellSetup("capcell", ["A"], ["Y"], {}, [], CELL, tmp_path, 0.0)
    measured = nominal.Measured(setup)
    measured.charges = {("A", edge): values[f"c{edge}_charge"] for edge in nominal.EDGES}
    rise, fall = measured.capacitance("A", 1.8)
    assert rise == pytest.approx(3e-15, rel=0.01, abs=0)
    assert fall == pytest.approx(3e-15, rel=0.01, abs=0)


def test_charge_of_the_wrong_sign_fails(tmp_path):
    setup = nominal.CellSetup("capcell", ["A"], ["Y"], {}, [], CELL, tmp_path, 0.0)
    measured = nominal.Measured(setup)
    measured.charges = {("A", "rise"): 5.4e-15, ("A", "fall"): 5.4e-15}
    with pytest.raises(nominal.NominalError, match="wrong sign"):
        measured.capacitance("A", 1.8)
