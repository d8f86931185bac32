"""bench/peer_table.py reads a Liberty the way OpenSTA does (the goal: "as a user's STA sees
it"): checked against OpenSTA itself on the kit's tri-state inverter, whose Z pin carries a
capacitance that OpenSTA adds to the net (reading the table at the bare load instead gave a
kit figure 29 % too fast), and on a plain inverter that carries none."""
from pathlib import Path

import pytest

from bench import peer_table as pt
from bench.kit_liberty_check import sta_delay
from flintmux.views import libread as L


@pytest.mark.parametrize("cell,out", [("sg13g2_einvn_2", "Z"), ("sg13g2_einvn_8", "Z"), ("sg13g2_inv_2", "Y")])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_peer_table_reads_like_opensta(cell, out, corner):
    path = pt.kit_lib(corner)
    lib = L.load(path)
    ours = pt.mean_delay(lib, cell, out, "A", 0.010)
    rise, fall = sta_delay(Path(path), cell, out, 10.0, 100e-12)
    assert abs(ours - (rise + fall) / 2) < 0.5, (ours, rise, fall)


def test_driver_cap_is_the_z_pin_capacitance():
    lib = L.load(pt.kit_lib("typ"))
    assert pt.driver_cap(lib, "sg13g2_einvn_2", "Z", "cell_rise") == pytest.approx(0.00456375)
    assert pt.driver_cap(lib, "sg13g2_inv_2", "Y", "cell_rise") == 0.0
