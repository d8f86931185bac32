"""Per cell: kit DRC (batched abutment arrays), kit LVS against the hand CDL, the CDL's port
order against the cell's interface, Magic extraction, and the extracted netlist against the
Verilog model."""
from __future__ import annotations

import re

import pytest

from conftest import record
from flintmux.layout.build import BUILD
from flintmux.verify import biasdc
from flintmux.verify.funcsim import functional_check, subckt_ports
from flintmux.layout.library import CELLS, SLICES, SUPPLIES, get, module_ports
from flintmux.layout.tech import kit_file
from flintmux.verify.kit import extract, port_order_problems, run_lvs

NAMES = sorted(CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(name, drc):
    mine = {k: n for k, n in drc.by_block.items() if k.startswith(name + ":") or k.startswith("?:")}
    record(name, "drc", "0" if not mine else str(sum(mine.values())))
    assert not mine, f"DRC violations in {name} array: {mine} (report in {drc.run_dir})"


@pytest.mark.parametrize("name", NAMES)
def test_lvs_match(name, gds):
    spec = CELLS[name]
    res = run_lvs(name, gds[name], spec.cdl, BUILD / "lvs" / name)
    record(name, "lvs", "match" if res.ok else "FAIL")
    assert res.ok, f"LVS {name}: {res.message} (run dir {res.run_dir})"


# ------------------------------------------------------------ port order (issue 30) ----
# The kit deck pairs pins by name; the order of the .SUBCKT line is what a netlist that
# instantiates the cell by position relies on. It must be the cell's interface (CellSpec.ports:
# the Verilog module's ports, then VDD VSS), checked with every LVS (verify.kit.run_lvs).
EVERY = sorted({**CELLS, **SLICES})


def _with_ports(text: str, cell: str, ports: list[str]) -> str:
    return re.sub(rf"^(\.SUBCKT\s+{re.escape(cell)}\s).*$", lambda m: m.group(1) + " ".join(ports),
                  text, count=1, flags=re.M | re.I)


@pytest.mark.parametrize("name", EVERY)
def test_cdl_port_order_is_the_interface(name):
    assert port_order_problems(get(name).cdl.read_text()) == []


@pytest.mark.parametrize("name", EVERY)
def test_two_ports_swapped_are_named(name):
    """Each pair of neighbouring ports swapped on the .SUBCKT line alone (the body unchanged):
    one line naming the cell, the line's order and the interface's."""
    text = get(name).cdl.read_text()
    ports = subckt_ports(text, name)
    want = " ".join(get(name).ports)
    for i in range(len(ports) - 1):
        sw = ports[:i] + [ports[i + 1], ports[i]] + ports[i + 2:]
        probs = port_order_problems(_with_ports(text, name, sw))
        assert len(probs) == 1 and "\n" not in probs[0], probs
        assert probs[0].startswith(f"{name}: .SUBCKT port order '{' '.join(sw)}' is not the cell's "
                                   f"interface '{want}'"), probs[0]


def test_interface_order_is_the_kits():
    """The rule of CellSpec.ports is the kit's: every kit cell our cells replace (their kit_peer
    found in sg13g2_stdcell) lists its Verilog module's ports on its .SUBCKT line, then VDD VSS."""
    cdl = kit_file("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    ver = kit_file("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v").read_text()
    peers = sorted({p for s in {**CELLS, **SLICES}.values() for p in s.kit_peer
                    if re.search(rf"^\.SUBCKT\s+{p}\s", cdl, re.M | re.I)})
    assert len(peers) >= 10, peers
    bad = [f"{p}: {subckt_ports(cdl, p)} vs {module_ports(ver, p)}" for p in peers
           if subckt_ports(cdl, p) != [*module_ports(ver, p), *SUPPLIES]]
    assert not bad, bad


@pytest.fixture(scope="module")
def extracted(gds):
    return {n: extract(n, gds[n], BUILD / "ext" / n) for n in NAMES}


LOGIC = [n for n in NAMES if CELLS[n].outputs]
NO_LOGIC = [n for n in NAMES if not CELLS[n].outputs]     # bias cells: a DC test instead


def held(spec, corner: str):
    """Analog bias inputs held by their bias cell at the nominal control (issue 16)."""
    if spec.bias and spec.bias.cell != spec.name:
        return biasdc.hold(spec, corner, workdir=BUILD / "sim" / spec.name / f"bias_{corner}")
    return None


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_matches_verilog(name, corner, extracted):
    spec = CELLS[name]
    record(name, "ext", "magic-C")
    vectors, warmup = spec.sim_vectors()
    res = functional_check(cell=name, spice_path=extracted[name], verilog_path=spec.verilog,
                           inputs=list(spec.inputs), outputs=list(spec.outputs), corner=corner,
                           workdir=BUILD / "sim" / name / corner, vectors=vectors, warmup=warmup,
                           hold=held(spec, corner))
    record(name, f"sim-{corner}", "match" if res.ok else "FAIL")
    assert res.ok, f"{name} @ {corner}:\n{res.table()}"


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("name", NO_LOGIC)
def test_extracted_dc_matches_datasheet(name, corner):
    """A cell with no logic (the tunable delay's bias) gets its stated DC test: output
    voltages and mirror currents over the control range against the datasheet's figures
    (cells/<name>/figures.toml, which the datasheet quotes), within biasdc.TOL_MV / TOL_REL."""
    spec = CELLS[name]
    fresh = biasdc.bias_dc(spec, corner, workdir=BUILD / "sim" / name / "dc")
    bad = biasdc.compare_dc(fresh, biasdc.load()[name][biasdc.corner_name(corner)])
    record(name, f"dc-{corner}", "match" if not bad else "FAIL")
    assert not bad, f"{name} @ {corner}: " + "; ".join(bad)
