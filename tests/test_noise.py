import math
from pathlib import Path

import pytest

from enstak import MeasurementError
from enstak.noise import nf_from_tables, noise_figure, parse_netlist, read_netlist
from enstak.readers import read_values

CASES = Path(__file__).parent / "cases"

# kept: port 1.0, balun 0.5 and lna 1.0 nV/rtHz, so F = (1 + 0.25 + 1) / 1
EXPECTED_FACTOR = 2.25
QUAD_SHARE = 4.0


@pytest.fixture(scope="module")
def netlist_text():
    return (CASES / "noise_netlist.spice").read_text()


@pytest.fixture(scope="module")
def netlist(netlist_text):
    return parse_netlist(netlist_text)


def table(name):
    return read_values(CASES / name)


def test_netlist_parse(netlist):
    """Catches continuation lines, comments or parameters read as nodes."""
    core = netlist.cells["enstak_core"]
    assert core.ports == ["vdd", "vss", "rfp", "rfn", "gp", "gn", "lip", "lin", "lqp", "lqn", "yip", "yin", "yqp", "yqn"]
    assert core.elements["xm1"].nodes == ["xp", "gp", "rfp", "vss"]
    assert core.elements["xm3"].nodes == ["yip", "lip", "xp", "vss"]
    assert core.elements["xrl1"].cell == "sky130_fd_pr__res_high_po"
    assert set(netlist.top.elements) == {"vdd", "vsrc", "rport", "rbal", "xdut"}


def test_known_table(netlist):
    """Catches amplitudes added instead of powers, and quad, load or follower noise kept in F."""
    result = noise_figure(table("noise_402.txt"), netlist)
    assert result.factor == pytest.approx(EXPECTED_FACTOR, rel=1e-5)
    assert result.nf_db == pytest.approx(10 * math.log10(EXPECTED_FACTOR), abs=1e-4)
    assert result.quad_share == pytest.approx(QUAD_SHARE, rel=1e-5)
    assert result.frequency == 402e6


def test_netlist_as_text(netlist_text):
    """Catches a netlist given as text being handled differently from a parsed one."""
    assert noise_figure(table("noise_402.txt"), netlist_text).factor == pytest.approx(EXPECTED_FACTOR, rel=1e-5)


def test_reordered_table(netlist):
    """Catches a result that depends on the order of the table's lines."""
    straight = noise_figure(table("noise_402.txt"), netlist)
    shuffled = noise_figure(table("noise_reordered.txt"), netlist)
    assert shuffled.factor == pytest.approx(straight.factor, rel=1e-12)
    assert shuffled.quad_share == pytest.approx(straight.quad_share, rel=1e-12)


def test_nothing_left_out(netlist):
    """Catches a left-out rule that is ignored: with no rule every device counts."""
    result = noise_figure(table("noise_402.txt"), netlist, left_out={})
    assert result.factor == pytest.approx(6.75, rel=1e-5)
    assert result.quad_share == 0.0


def test_followers_counted_without_their_rule(netlist):
    """Catches the '*' rule of the IF buffer leaking into other cells or being applied twice."""
    result = noise_figure(table("noise_402.txt"), netlist, left_out={"enstak_core": ["YIP", "YIN"]})
    assert result.factor == pytest.approx(EXPECTED_FACTOR + 0.16, rel=1e-5)


def test_port_missing(netlist):
    """Catches a table without the port resistor being referred to something else."""
    with pytest.raises(MeasurementError, match="port resistor rport"):
        noise_figure(table("noise_no_port.txt"), netlist)


def test_sub_entries_only(netlist):
    """Catches a table of sub-entries without device totals being summed as totals."""
    with pytest.raises(MeasurementError, match="without their device total"):
        noise_figure(table("noise_sub_entries.txt"), netlist)


def test_unbalanced_table(netlist):
    """Catches a table whose device totals do not add up to onoise_spectrum."""
    with pytest.raises(MeasurementError, match="truncated or garbled"):
        noise_figure(table("noise_unbalanced.txt"), netlist)


def test_cut_table(netlist):
    """Catches a table cut before onoise_spectrum."""
    with pytest.raises(MeasurementError, match="no onoise_spectrum"):
        noise_figure(table("noise_cut.txt"), netlist)


def test_unknown_instance(netlist_text):
    """Catches a contribution from an instance the netlist does not hold (wrong netlist given)."""
    renamed = netlist_text.replace("xbuf ", "xfollow ")
    with pytest.raises(MeasurementError, match="no instance xdut.xbuf"):
        noise_figure(table("noise_402.txt"), renamed)


def test_rule_names_unknown_port(netlist):
    """Catches a left-out rule on a port the cell does not have, which would leave nothing out."""
    with pytest.raises(MeasurementError, match="no port yq"):
        noise_figure(table("noise_402.txt"), netlist, left_out={"enstak_core": ["YQ"]})


def test_worst_noise_figure_over_frequencies(netlist):
    """Catches a worst-picker that keeps the first or last frequency instead of the largest NF."""
    tables = [table("noise_402.txt"), table("noise_405.txt")]
    for ordered in (tables, tables[::-1]):
        result = nf_from_tables(ordered, netlist)
        assert result.frequency == 405e6
        assert result.factor == pytest.approx(2.69, rel=1e-5)


def test_worst_noise_figure_keyed_by_frequency(netlist):
    """Catches a dict of tables picked by order, or the frequency of the best table returned."""
    for frequencies in ((402e6, 405e6), (405e6, 402e6)):
        tables = {frequency: table(f"noise_{frequency / 1e6:.0f}.txt") for frequency in frequencies}
        nf_db, frequency, quad_share = nf_from_tables(tables, netlist)
        assert nf_db == pytest.approx(10 * math.log10(2.69), abs=1e-4)
        assert frequency == 405e6
        assert quad_share == pytest.approx(QUAD_SHARE, rel=1e-5)


def test_table_under_wrong_frequency(netlist):
    """Catches a table filed under a frequency other than the one it was run at."""
    with pytest.raises(MeasurementError, match="was run at"):
        nf_from_tables({403.5e6: table("noise_402.txt")}, netlist)


def test_deck_and_cells_files(tmp_path, netlist_text):
    """Catches cells lost behind the deck's .end when the bench's deck and cells file are read together."""
    top, _, cells = netlist_text.partition(".subckt enstak_core")
    deck = tmp_path / "run.sp"
    deck.write_text("noise bench title\n" + top + ".end\n")
    cells_file = tmp_path / "cells.spice"
    cells_file.write_text(".subckt enstak_core" + cells)
    result = noise_figure(table("noise_402.txt"), read_netlist(deck, cells_file))
    assert result.factor == pytest.approx(EXPECTED_FACTOR, rel=1e-3)
    assert result.quad_share == pytest.approx(QUAD_SHARE, rel=1e-3)
