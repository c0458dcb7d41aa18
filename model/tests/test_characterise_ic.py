"""characterise's start for the settle decks: the operating point written as .ic lines keeps every node but
those that a voltage source holds against ground, which KLU cannot hold (kagres design failures, CI time:
the landing's CI of 20ff1e8)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))

import characterise as ch  # noqa: E402

NET = """* a small netlist in the settle deck's manner
VDDA vdda 0 1.8
VSEL sel 0 0
BRES res 0 V = v(resd)
BLEAK leak 0 I = 1n
RX xps xp1 50
CPX xp1 0 1.5p
VXP xps 0 pwl(0 0.95 10n 1.2)
X1 xp1 res vdda out cell
"""

IC = """* Intermediate Transient Solution
.ic v(vdda) = 1.8
.ic v(sel) = 0
.ic v(res) = 1.8
.ic v(leak) = 0.2
.ic v(xps) = 0.95
.ic v(xp1) = 0.95
.ic v(out) = 0.7
.ic v(x1.n1) = 0.4
"""


def test_source_nodes_are_dropped_and_the_rest_kept(tmp_path):
    ic = tmp_path / "deck.ic"
    ic.write_text(IC)
    ch.drop_source_nodes(str(ic), NET)
    kept = ic.read_text().splitlines()
    assert kept[0].startswith("*")
    nodes = [r.split("(")[1].split(")")[0] for r in kept if r.startswith(".ic")]
    # V sources and a B source of voltage hold their nodes; a B source of current does not
    assert nodes == ["leak", "xp1", "out", "x1.n1"]


def test_a_klu_warning_fails_the_run(tmp_path):
    deck = tmp_path / "d.cir"
    deck.write_text("* prints the warning that KLU gives for an .ic node it cannot hold\n"
                    "V1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                    "echo \"Warning: The needed element doesn't exist in the matrix, but KLU mode cannot "
                    "create a new element. Please specify an existing element for .ic\"\n.endc\n.end\n")
    try:
        ch.run_once(str(deck))
    except ch.CharError as e:
        assert "KLU" in str(e)
    else:
        raise AssertionError("run_once passed a run that printed KLU's .ic warning")
