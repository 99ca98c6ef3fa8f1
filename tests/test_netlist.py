# ============================================================================
# test_netlist.py   tests of the core netlist and its wire estimates
# ============================================================================

import os
import re
from collections import defaultdict
from pathlib import Path

import pytest

from lonbit.generate import netlist

ROOT = Path(__file__).parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

SUFFIX = {"f": 1e-15, "p": 1e-12}


def value(text):
    """A wire value written as {NUMBER*wire_scale}, at wire_scale = 1."""
    assert text.startswith("{") and text.endswith("*wire_scale}"), text
    text = text[1:-len("*wire_scale}")]
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def passives(text):
    """Resistors and capacitors of a netlist as (name, node, node, value)."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RC":
            found.append((fields[0], fields[1], fields[2], value(fields[3])))
    return found


def node_capacitance(text):
    total = defaultdict(float)
    for name, a, b, farads in passives(text):
        if name.startswith("C"):
            assert b == "vss"
            total[a] += farads
    return total


def path_resistance(text, start, stop):
    """Series resistance along a chain of resistors from start to stop."""
    links = {a: (b, ohms) for name, a, b, ohms in passives(text) if name.startswith("R")}
    node, total, hops = start, 0.0, 0
    while node != stop:
        node, ohms = links[node]
        total += ohms
        hops += 1
    return total, hops

# ----------------------------------------------------------------------------
# Wire values
# ----------------------------------------------------------------------------


def test_wordline_segment_by_hand():
    # 0.125 ohm/sq over 4 um / 0.14 um, and 17.5 aF/um^2 * 0.56 um^2 + 37.76 aF/um * 8 um
    assert netlist.WORDLINE_WIRE.resistance == pytest.approx(3.5714, rel=1e-4)
    assert netlist.WORDLINE_WIRE.capacitance == pytest.approx(311.88e-18, rel=1e-4)


def test_control_segment_by_hand():
    # 0.047 ohm/sq over 4 um / 0.30 um, and 12.37 aF/um^2 * 1.2 um^2 + 40.99 aF/um * 8 um
    assert netlist.CONTROL_WIRE.resistance == pytest.approx(0.62667, rel=1e-4)
    assert netlist.CONTROL_WIRE.capacitance == pytest.approx(342.76e-18, rel=1e-4)


def tech_value(pattern):
    match = re.search(pattern, TECH.read_text(), re.M)
    assert match, pattern
    return float(match.group(1))


@pytest.mark.parametrize("metal, layer", [(netlist.METAL2, "m2"), (netlist.METAL3, "m3")])
def test_metal_values_match_the_tech_file(metal, layer):
    # the first entry of each kind is that of the nominal extraction style
    assert metal.sheet_mohm == tech_value(rf"^\s*resist\s+\(all{layer}\)/{metal.name}\s+(\S+)")
    assert metal.area_af_um2 == tech_value(rf"^\s*defaultareacap\s+all{layer}\s+{metal.name}\s+(\S+)")
    assert metal.perimeter_af_um == tech_value(rf"^\s*defaultperimeter\s+all{layer}\s+{metal.name}\s+(\S+)")

# ----------------------------------------------------------------------------
# Distributed nets
# ----------------------------------------------------------------------------


def test_far_end_of_a_wordline():
    text = netlist.core_netlist()
    ohms, hops = path_resistance(text, "wl15", "wl15_c15")
    assert hops == 16
    assert ohms == pytest.approx(16 * 3.5714, rel=1e-4)
    assert re.search(r"^Xcolumn15 .*\n(\+ .*\n)*", text, re.M).group(0).count("wl15_c15") == 1


def test_pi_segments_split_their_capacitance():
    nodes = node_capacitance(netlist.core_netlist())
    segment = netlist.WORDLINE_WIRE.capacitance
    assert nodes["wl3"] == pytest.approx(segment / 2)
    assert nodes["wl3_c7"] == pytest.approx(segment)
    assert nodes["wl3_c15"] == pytest.approx(segment / 2)
    wordline = sum(c for n, c in nodes.items() if n == "wl3" or n.startswith("wl3_c"))
    assert wordline == pytest.approx(16 * segment)


def test_data_lines_reach_their_own_column():
    text = netlist.core_netlist()
    for bit in (0, 9):
        ohms, hops = path_resistance(text, f"din{bit}", f"din{bit}_c{bit}")
        assert hops == bit + 1
        ohms, hops = path_resistance(text, f"dout{bit}", f"dout{bit}_c{bit}")
        assert hops == bit + 1
    column9 = re.search(r"^Xcolumn9 .*\n(\+ .*\n)*", text, re.M).group(0).split()
    assert column9[-5:] == ["din9_c9", "dout9_c9", "vdd", "vss", "column"]


def test_sense_driver_starts_the_sae_line():
    text = netlist.core_netlist()
    driver = re.search(r"^Xsense_driver .*$", text, re.M).group(0).split()
    assert driver == ["Xsense_driver", "sae", "sae_line", "vdd", "vss", "sense_driver"]


def test_control_nets_end_at_column_15():
    text = netlist.core_netlist()
    for net, start in (("sae", "sae_line"), ("pre_n", "pre_n"), ("wd_en", "wd_en")):
        ohms, hops = path_resistance(text, start, f"{net}_c15")
        assert hops == 16
        assert ohms == pytest.approx(16 * 0.62667, rel=1e-4)

# ----------------------------------------------------------------------------
# Drawn column
# ----------------------------------------------------------------------------


def test_drawn_column_drops_only_its_own_loads():
    schematic = node_capacitance(netlist.core_netlist())
    drawn_text = netlist.core_netlist(column_drawn=True)
    drawn = node_capacitance(drawn_text)
    assert "bl4" in schematic and "bl4" not in drawn and "blb4" not in drawn
    assert not any(n.startswith(("wl", "sae", "pre_n", "wd_en")) for n in drawn)
    ohms, hops = path_resistance(drawn_text, "wl15", "wl15_c15")
    assert hops == 16
    ohms, hops = path_resistance(drawn_text, "sae_line", "sae_c15")
    assert hops == 16
    for node in ("din5_c5", "dout12_c0", "rbl", "rwl"):
        assert drawn[node] == pytest.approx(schematic[node])


def test_drawn_replica_drops_its_loads():
    drawn = node_capacitance(netlist.core_netlist(replica_drawn=True))
    assert "rbl" not in drawn and "rblb" not in drawn and "rwl" not in drawn
    assert drawn["bl0"] == pytest.approx(netlist.BITLINE_WIRE_F)
    schematic = node_capacitance(netlist.core_netlist())
    assert schematic["rbl"] == pytest.approx(netlist.BITLINE_WIRE_F / 2)


def test_committed_core_matches_the_generator():
    assert (ROOT / "cells" / "sram_core.sp").read_text() == netlist.core_netlist(column_drawn=True)

# ----------------------------------------------------------------------------
# Replica row
# ----------------------------------------------------------------------------


def devices(path, subckt):
    text = (ROOT / "cells" / path).read_text()
    body = re.search(rf"^\.subckt {subckt} .*?\n(.*?)^\.ends", text, re.M | re.S).group(1)
    return [line.split("$")[0].split() for line in body.splitlines() if line.startswith("X")]


def halved(device):
    fields = dict(field.split("=") for field in device[6:])
    width = float(fields["w"]) / 2
    fields.update(w=f"{width:g}", ad=f"{width * 0.29:.4g}", pd=f"{2 * (width + 0.29):.3g}")
    fields.update({"as": fields["ad"], "ps": fields["pd"]})
    return device[:6] + [f"{key}={fields[key]}" for key in ("w", "l", "ad", "as", "pd", "ps")]


def test_replica_row_repeats_the_decoder_row():
    replica = devices("replica_column.sp", "replica_column_row")
    decoder = devices("row_decoder.sp", "row_decoder_row")
    expected = [halved(device) if device[0] in ("Xwn", "Xwp") else device for device in decoder]
    assert replica == expected


def test_replica_row_test_sees_a_change():
    decoder = devices("row_decoder.sp", "row_decoder_row")
    assert halved(decoder[0]) != decoder[0]
