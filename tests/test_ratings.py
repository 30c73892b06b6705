import numpy as np
import pytest

from posts import run_post, write_raw
from shaping import WaveformError
from shaping.ratings import device_stress, flatten, parse_netlist, read_raw, stack_nodes, voltages

from test_measure import MEASURE

CELLS = """* two cells
.subckt inner a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ switch
xs0 b vss mid vss sky130_fd_pr__nfet_01v8 w=1
+ l=20
xs1 mid vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=20
cpar mid vss 1f
.ends inner
.subckt cell in out vdd vss
xi in kick vdd vss inner
xp out kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
rload out vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
"""

DECK = """* bench
.include cells.spice
vsupply vdd 0 1.8
xdut in out vdd 0 cell
.control
tran 1n 1u
.endc
.end
"""


def devices():
    return flatten(*parse_netlist(DECK, CELLS))


def test_flatten_names_nodes_as_ngspice_does():
    mosfets, others = devices()
    names = {device.name: device for device in mosfets}
    assert set(names) == {"xdut.xi.xn", "xdut.xi.xs0", "xdut.xi.xs1", "xdut.xp"}
    switch = names["xdut.xi.xn"]
    assert (switch.drain, switch.gate, switch.source, switch.body) == ("in", "xdut.kick", "0", "0")
    assert names["xdut.xi.xs0"].length == 20
    assert names["xdut.xp"].gate == "xdut.kick"
    assert ("c", ["xdut.xi.mid", "0"]) in others


def test_stack_nodes_are_the_inner_nodes_of_long_stacks():
    assert stack_nodes(*devices()) == {"xdut.xi.mid"}


def test_a_gate_on_a_node_keeps_it_judged():
    mosfets, others = flatten(*parse_netlist(DECK, CELLS.replace("cpar mid vss 1f", "xg vdd mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1")))
    assert stack_nodes(mosfets, others) == set()


def test_bad_netlists_fail():
    with pytest.raises(WaveformError, match="ports"):
        flatten(*parse_netlist(DECK.replace("xdut in out vdd 0 cell", "xdut in out vdd cell"), CELLS))
    with pytest.raises(WaveformError, match="no .ends"):
        parse_netlist(DECK, CELLS.replace(".ends\n", ""))
    with pytest.raises(WaveformError, match="no MOSFET"):
        flatten(*parse_netlist("* empty\nr1 a 0 1k\n"))


def record(kick, out=None):
    time = np.linspace(0, 1e-6, 101)
    out = np.full_like(time, 1.0) if out is None else out
    return time, {"in": np.zeros_like(time), "vdd": np.full_like(time, 1.8), "xdut.kick": kick(time),
                  "out": out, "xdut.xi.mid": np.where(np.abs(time - 0.5e-6) < 1e-8, 18.0, 0.1), "0": np.zeros_like(time)}


def test_largest_terminal_voltage_and_when():
    mosfets, others = devices()
    time, table = record(lambda t: np.where(t > 0.3e-6, -0.9, 0.0))
    worst = device_stress(mosfets, table, time, skip=stack_nodes(mosfets, others))
    assert worst[0].device.name == "xdut.xp"
    assert worst[0].pair == "gs"
    assert worst[0].volts == pytest.approx(2.7)
    assert worst[0].time == pytest.approx(0.31e-6)
    assert worst[1].volts == pytest.approx(1.9)


def test_order_of_devices_does_not_matter():
    mosfets, others = devices()
    time, table = record(lambda t: np.where(t > 0.3e-6, -0.9, 0.0), out=np.full(101, 2.0))
    skip = stack_nodes(mosfets, others)
    forward = device_stress(mosfets, table, time, skip=skip)[0]
    backward = device_stress(mosfets[::-1], table, time, skip=skip)[0]
    assert (forward.device, forward.pair, forward.volts) == (backward.device, backward.pair, backward.volts)
    assert (forward.device.name, forward.pair, forward.volts) == ("xdut.xp", "gd", pytest.approx(2.9))


def test_stack_nodes_are_left_out_only_when_asked():
    mosfets, others = devices()
    time, table = record(lambda t: np.zeros_like(t))
    assert device_stress(mosfets, table, time)[0].volts == pytest.approx(18.0)
    assert device_stress(mosfets, table, time, skip=stack_nodes(mosfets, others))[0].volts == pytest.approx(1.8)


def test_unrecorded_node_fails():
    mosfets, _ = devices()
    time, table = record(lambda t: np.zeros_like(t))
    del table["xdut.kick"]
    with pytest.raises(WaveformError, match="xdut.kick"):
        device_stress(mosfets, table, time)


def test_raw_record_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "r.raw", {"time": time, "v(a)": np.sin(time * 1e6), "v(xdut.b)": time * 2, "i(vsupply)": time})
    names, data = read_raw(tmp_path / "r.raw")
    assert names == ["time", "v(a)", "v(xdut.b)", "i(vsupply)"]
    table = voltages(names, data)
    assert set(table) == {"0", "a", "xdut.b"}
    assert table["xdut.b"] == pytest.approx(time * 2)


@pytest.mark.parametrize("damage", ["truncate", "complex", "backwards", "no_binary", "missing"])
def test_garbled_raw_records_fail(tmp_path, damage):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "r.raw"
    write_raw(path, {"time": time[::-1] if damage == "backwards" else time, "v(a)": time},
              flags="complex" if damage == "complex" else "real")
    if damage == "truncate":
        path.write_bytes(path.read_bytes()[:-4])
    elif damage == "no_binary":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    elif damage == "missing":
        path.unlink()
    with pytest.raises(WaveformError):
        read_raw(path)


KICK_NODES = ("xdut.xcsa.rearm_kick", "xdut.xcsa.set_high", "xdut.xcsa.set_low", "xdut.xcsa_bias.out_foot")


def ratings_case(folder, kick_low=-0.9, drop=None):
    cells = CELLS + ".subckt csa k vdd vss\nxk0 k vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    deck = DECK.replace("xdut in out vdd 0 cell", "xdut in out vdd 0 cell\nxcsa k vdd 0 csa")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    time = np.linspace(0, 1e-6, 101)
    columns = {"time": time, "v(in)": 0 * time, "v(out)": 0 * time + 1.0, "v(vdd)": 0 * time + 1.8,
               "v(xdut.kick)": np.where(time > 0.3e-6, kick_low, 0.0), "v(k)": 0 * time,
               "v(xdut.xi.mid)": np.where(np.abs(time - 0.5e-6) < 1e-8, 18.0, 0.1)}
    for node in KICK_NODES:
        columns[f"v({node})"] = np.where(time > 0.6e-6, -0.2, 0.0)
    if drop:
        del columns[drop]
    write_raw(folder / "ratings.raw", columns)


def test_ratings_post(tmp_path):
    ratings_case(tmp_path)
    code, figures, error = run_post(MEASURE, tmp_path, "ratings")
    assert code == 0, error
    assert figures["device_v"] == [pytest.approx(2.7)]
    assert figures["rearm_kick_min_v"] == [pytest.approx(-0.2)]
    assert figures["out_foot_min_v"] == [pytest.approx(-0.2)]
    assert figures["stack_inner_v"] == [pytest.approx(18.0)]


@pytest.mark.parametrize("drop", ["v(xdut.xcsa.set_low)", "v(xdut.kick)", "v(xdut.xi.mid)"])
def test_ratings_post_without_a_node_fails(tmp_path, drop):
    ratings_case(tmp_path, drop=drop)
    code, figures, _ = run_post(MEASURE, tmp_path, "ratings")
    assert code != 0
    assert "device_v" not in figures or drop != "v(xdut.kick)"


def test_ratings_post_without_a_record_fails(tmp_path):
    ratings_case(tmp_path)
    (tmp_path / "ratings.raw").unlink()
    code, figures, error = run_post(MEASURE, tmp_path, "ratings")
    assert code != 0
    assert "ratings.raw" in error
