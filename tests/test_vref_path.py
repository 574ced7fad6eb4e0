# ---------------------------------------------------------------------------
# test_vref_path.py    rx_vref reduced to its conducting path
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from alnstrobe import vref_path  # noqa: E402

NETLIST = (ROOT / "spice" / "rx_vref.spice").read_text()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines()
            if line.startswith("XM")}


def test_path_at_code_45():
    # row 5, column 5: taps 40 to 47 on bus5, bus5 onto vref
    found = devices(vref_path.at_code(NETLIST, 45))
    assert len(found) == 32
    on_bus = {terminals[0] for terminals in found.values() if terminals[2] == "bus5"}
    assert on_bus == {f"tap{tap}" for tap in range(40, 48)}
    far_sides = {terminals[0] for terminals in found.values() if terminals[2] == "vref"}
    assert far_sides == {"bus5"} | {f"tap{8 * row + 5}" for row in range(8) if row != 5}
    assert all(terminals[1] in ("vdd", "vss") for terminals in found.values())


def test_only_the_chosen_switches_conduct():
    for code in (0, 45, 63):
        column, row = code % 8, code // 8
        for name, (drain, gate, source, _) in devices(vref_path.at_code(NETLIST, code)).items():
            nmos = name.startswith("XMN")
            chosen = source == "vref" and drain == f"bus{row}" or \
                source == f"bus{row}" and drain == f"tap{8 * row + column}"
            assert gate == ("vdd" if chosen == nmos else "vss"), (code, name)


def test_ladder_and_decoupling_are_kept():
    reduced = vref_path.at_code(NETLIST, 7)
    body = [line for line in vref_path.subcircuit(NETLIST)[1]
            if line.split() and not line.startswith("*") and not line.startswith("XM")]
    assert body and all(line in reduced for line in body)


def test_bad_code_and_netlist_fail():
    for code in (-1, 64):
        with pytest.raises(vref_path.VrefPathError):
            vref_path.at_code(NETLIST, code)
    with pytest.raises(vref_path.VrefPathError, match="no subcircuit"):
        vref_path.at_code(NETLIST.replace(".subckt rx_vref ", ".subckt other "), 3)
    with pytest.raises(vref_path.VrefPathError):
        vref_path.at_code(re.sub(r"(XMNR3\s+)bus3", r"\1bus4", NETLIST), 3)


def test_missing_switch_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XMPR2 "))
    with pytest.raises(vref_path.VrefPathError, match="15 switches on vref"):
        vref_path.at_code(text, 20)


def run_pair(folder, code):
    """vref and its impedance at 1 kHz and 1 GHz, whole block and reduced."""
    if not (KIT / ".spiceinit").is_file():
        pytest.fail(f"the kit's ngspice set-up {KIT} is missing")
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    sources = "\n".join(f"v{bit} c{bit} 0 {1.2 * ((code >> bit) & 1)}" for bit in range(6))
    models = KIT / "models"
    deck = folder / "pair.sp"
    deck.write_text(f"""vref whole and reduced
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {ROOT / 'spice' / 'rx_vref.spice'}
{vref_path.at_code(NETLIST, code)}
vdd vdd 0 1.2
{sources}
xwhole c0 c1 c2 c3 c4 c5 whole vdd 0 rx_vref
xreduced c0 c1 c2 c3 c4 c5 reduced vdd 0 rx_vref_at_code
iwhole 0 whole dc 0 ac 1
ireduced 0 reduced dc 0 ac 1
.control
set num_threads=1
op
echo dc_whole = $&v(whole)
echo dc_reduced = $&v(reduced)
ac lin 1 1k 1k
let whole_z = mag(v(whole))
let reduced_z = mag(v(reduced))
echo low_whole = $&whole_z
echo low_reduced = $&reduced_z
ac lin 1 1g 1g
let whole_z = mag(v(whole))
let reduced_z = mag(v(reduced))
echo high_whole = $&whole_z
echo high_reduced = $&reduced_z
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (.+)$", result.stdout, re.MULTILINE))
    if len(found) != 6:
        pytest.fail(f"ngspice printed {found}: {result.stdout[-2000:]}")
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("code", (0, 63))
def test_reduced_block_matches_the_whole(tmp_path, code):
    found = run_pair(tmp_path, code)
    assert abs(found["dc_whole"] - found["dc_reduced"]) < 10e-6
    assert found["dc_whole"] == pytest.approx(1.2 * (25 + code) / 113, abs=2e-3)
    # ladder plus switches at 1 kHz, the decoupling at 1 GHz
    assert 100 < found["low_whole"] < 1000
    assert found["high_whole"] < 20
    for band in ("low", "high"):
        assert found[f"{band}_reduced"] == pytest.approx(found[f"{band}_whole"], rel=0.03)
