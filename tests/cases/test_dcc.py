"""Corrector bench: duty from the output waveform, the worst trimmed case, edges, the record"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1 / 750e6
SUPPLY = 1.8
EDGE = 50e-12


sys.path.insert(0, str(ROOT / "benches"))
import dcc_post as post  # noqa: E402


def pulses(duties, start=0.1e-9, points=60, rise=EDGE, fall=EDGE):
    """Trapezoid clock, one cycle for each duty, rising at the start of each period."""
    t, v = [], []
    for index, duty in enumerate(duties):
        base = start + index * PERIOD
        corners = [base, base + rise, base + duty * PERIOD, base + duty * PERIOD + fall]
        for left, right, low, high in [(base, corners[1], 0, SUPPLY), (corners[1], corners[2], SUPPLY, SUPPLY),
                                       (corners[2], corners[3], SUPPLY, 0), (corners[3], base + PERIOD, 0, 0)]:
            span = np.linspace(left, right, points // 4, endpoint=False)
            t.append(span)
            v.append(low + (high - low) * (span - left) / (right - left))
    return np.concatenate(t), np.concatenate(v)


def record(finals=None, supply=SUPPLY, seconds=42.0, moves=None):
    """Deck output with a settled reference and a trim result for every input."""
    if finals is None:
        finals = {duty: (30, 0) for duty in post.INPUTS}
    if moves is None:
        moves = {duty: 0.0004 for duty in post.INPUTS}
    lines = ["Circuit: dcc"]
    lines += [f"reference {duty} 1.9E-07 2.1E-07 {move}" for duty, move in moves.items()]
    for duty, (code, failed) in finals.items():
        lines.append(f"trim_final {duty} {code} {failed} 1.0E-08 2.0E-08")
    if supply is not None:
        lines.append(f"supply {supply}")
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    return "\n".join(lines) + "\n"


def test_known_duty_and_swapped_edges():
    print("pulses of 40% and 55% duty, then the same wave inverted")
    t, v = pulses([0.40] * 5 + [0.55] * 5)
    ends, duties = post.cycle_duties(t, v, SUPPLY / 2)
    assert duties[:4] == pytest.approx(0.40, abs=1e-4)
    assert duties[5:9] == pytest.approx(0.55, abs=1e-4)
    ends, inverted = post.cycle_duties(t, SUPPLY - v, SUPPLY / 2)
    assert inverted[1:4] == pytest.approx(0.60, abs=1e-4)


def test_window_takes_cycles_that_fall_inside():
    print("a window over the falls of the last five cycles of ten")
    t, v = pulses([0.30] * 5 + [0.60] * 5)
    ends, duties = post.cycle_duties(t, v, SUPPLY / 2)
    value = post.window_duty(ends, duties, (5 * PERIOD, 9.5 * PERIOD))
    assert value == pytest.approx(60.0, abs=0.01)
    with pytest.raises(post.RecordError):
        post.window_duty(ends, duties, (20 * PERIOD, 21 * PERIOD))


def test_edges_tell_rise_from_fall():
    print("rising edges of 50 ps and falling edges of 100 ps, end to end")
    t, v = pulses([0.5] * 6, rise=50e-12, fall=100e-12, points=400)
    rises = post.edge_times(t, v, SUPPLY, "rise")
    falls = post.edge_times(t, v, SUPPLY, "fall")
    assert rises == pytest.approx(30e-12, abs=1e-12)
    assert falls == pytest.approx(60e-12, abs=1e-12)
    with pytest.raises(post.RecordError):
        post.edge_times(t, np.full_like(v, SUPPLY), SUPPLY, "rise")


@pytest.mark.parametrize("level", [0.0, SUPPLY])
def test_stopped_output_takes_its_level(level):
    print(f"an output held at {level} V through a window, then one at 30%")
    t = np.array([0.0, 30 * PERIOD])
    held = (t, np.full(2, level))
    cycles = (np.array([]), np.array([]))
    value, stopped = post.case_duty(cycles, held, SUPPLY / 2, (5 * PERIOD, 10 * PERIOD))
    assert stopped and value == (100.0 if level else 0.0)
    t, v = pulses([0.30] * 10)
    value, stopped = post.case_duty(post.cycle_duties(t, v, SUPPLY / 2), (t, v), SUPPLY / 2, (2 * PERIOD, 8 * PERIOD))
    assert not stopped and value == pytest.approx(30.0, abs=0.01)
    with pytest.raises(post.RecordError):
        post.case_duty(cycles, held, SUPPLY / 2, (25 * PERIOD, 40 * PERIOD))


@pytest.mark.parametrize("position", range(3))
def test_worst_input_in_each_position(position):
    print(f"the worst trimmed duty at position {position}")
    values = [50.2, 49.7, 50.4]
    values[position] = 48.1
    assert post.worst(values) == 48.1
    values[position] = 51.9
    assert post.worst(values) == 51.9


@pytest.mark.parametrize("values", [[48.9, 51.5, 50.0], [51.5, 48.9, 50.0]])
def test_worst_is_furthest_from_half_either_side(values):
    print(f"worst of {values}")
    assert post.worst(values) == 51.5


@pytest.mark.parametrize("worst_input", post.INPUTS)
def test_figures_from_known_waves(worst_input):
    print(f"three searches, the worst pin duty at input {worst_input}, 40 ps rises and 80 ps falls at the pin")
    pins = {duty: 50.1 + 0.2 * index for index, duty in enumerate(post.INPUTS)}
    pins[worst_input] = 48.7
    cycles = 10
    duties = {node: [] for node in post.WAVES}
    for duty in post.INPUTS:
        duties["din"] += [float(duty)] * cycles
        duties["dout"] += [0.45] * cycles
        duties["clk"] += [pins[duty] / 100] * cycles

    # slower falls move the half-supply crossing, so the drawn duty makes up for it
    waves = {}
    for node, values in duties.items():
        edges = {"rise": 40e-12, "fall": 80e-12} if node == "clk" else {"rise": EDGE, "fall": EDGE}
        shift = (edges["fall"] - edges["rise"]) / 2 / PERIOD
        waves[node] = pulses([value - shift for value in values] + [0.5], points=200, **edges)

    # each window covers the falls of the middle cycles of its input
    lines = []
    for index, duty in enumerate(post.INPUTS):
        start = (index * cycles + 2) * PERIOD
        failed = int(duty == "0.58")
        lines.append(f"trim_final {duty} {20 + index} {failed} {start:.6E} {start + 6 * PERIOD:.6E}")
    lines += [f"reference {duty} 1.0E-09 2.0E-09 0.0001" for duty in post.INPUTS]
    lines += [f"supply {SUPPLY}", "Total analysis time (seconds) = 90"]
    results = post.figures(post.read_record("\n".join(lines)), waves)
    tag = worst_input[2:]
    other = next(duty for duty in post.INPUTS if duty != worst_input)
    assert results["duty_pct"] == pytest.approx(48.7, abs=0.01)
    assert results[f"duty_clk_{tag}_pct"] == pytest.approx(48.7, abs=0.01)
    assert results[f"duty_clk_{other[2:]}_pct"] == pytest.approx(pins[other], abs=0.01)
    assert results["duty_out_42_pct"] == pytest.approx(45.0, abs=0.01)
    assert results["duty_in_58_pct"] == pytest.approx(58.0, abs=0.01)
    assert results["duty_in_42_pct"] == pytest.approx(42.0, abs=0.01)
    assert results["code_58"] == 21
    assert results["trim_fails"] == 1
    assert results["stopped_windows"] == 0
    assert results["clk_out_rise_ps"] == pytest.approx(24.0, abs=1.0)
    assert results["clk_out_fall_ps"] == pytest.approx(48.0, abs=1.0)
    assert results["cpu_minutes"] == pytest.approx(1.5)
    assert results["cpu_seconds"] == pytest.approx(90)


@pytest.mark.parametrize("broken", ["no_case", "no_supply", "no_time", "garbled", "unknown_input", "repeated",
                                    "old_format", "unsettled", "unsettled_falling", "no_reference",
                                    "garbled_reference"])
def test_broken_record_fails(broken):
    print(f"a record with {broken.replace('_', ' ')}")
    partial = {duty: (30, 0) for duty in post.INPUTS}
    del partial["0.58"]
    text = {
        "no_case": record(finals=partial),
        "no_supply": record(supply=None),
        "no_time": record(seconds=None),
        "garbled": record().replace("trim_final 0.58 30 0", "trim_final 0.58 thirty 0"),
        "unknown_input": record() + "trim_final 0.46 30 0 1.0E-08 2.0E-08\n",
        "repeated": record() + "trim_final 0.58 31 0 3.0E-08 4.0E-08\n",
        "old_format": record().replace("trim_final 0.58 30", "trim_final 0.58 150 30"),
        "unsettled": record(moves={"0.42": 0.0004, "0.58": 0.0012}),
        "unsettled_falling": record(moves={"0.42": -0.0012, "0.58": 0.0004}),
        "no_reference": record(moves={"0.42": 0.0004}),
        "garbled_reference": record().replace("2.1E-07 0.0004", "2.1E-07 0.4mV", 1),
    }[broken]
    with pytest.raises(post.RecordError):
        post.read_record(text)


def test_missing_files_fail(tmp_path):
    print("post script in an empty folder")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "duty" not in done.stdout


@pytest.mark.parametrize("target, fails", [(42.0, False), (42.8, True), (41.2, True), (21.0, True)])
def test_input_duty_must_meet_its_target(target, fails):
    print(f"a 42% input against a target of {target}%")
    t, v = pulses([0.42] * 10)
    cycles = post.cycle_duties(t, v, SUPPLY / 2)
    if fails:
        with pytest.raises(post.RecordError):
            post.input_duty(cycles, (2 * PERIOD, 8 * PERIOD), target)
    else:
        assert post.input_duty(cycles, (2 * PERIOD, 8 * PERIOD), target) == pytest.approx(42.0, abs=0.01)


def test_deck_load_default_and_shared_chain():
    print("the trim search deck's clk_out load default, and the code sweep's copy of its chain")
    deck = (ROOT / "benches" / "dcc.sp").read_text()
    sweep = (ROOT / "benches" / "dcc_sweep.sp").read_text()
    assert ".param cload=150f" in deck.splitlines()
    assert "chain load={cload}" in deck

    def chain(text):
        return text[text.index(".subckt chain"):text.index(".ends chain")]

    assert chain(deck) == chain(sweep)
    side = (150e-15 / 2e-15) ** 0.5 - 0.15
    assert side == pytest.approx(8.51, abs=0.005)
    assert "w={sqrt(load/2e-15) - 0.15}" in chain(deck)


def test_reference_moves_read_back():
    print("reference records of 0.9 and 0.2 mV")
    moves = post.reference_moves(record(moves={"0.42": 0.0009, "0.58": 0.0002}), post.INPUTS)
    assert moves == {"0.42": pytest.approx(0.0009), "0.58": pytest.approx(0.0002)}


NETLIST = """* corrector and its cells
.subckt dcc vdd vss in out
XA mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ comment with x9 y9
XB mid in vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
XG out mid vdd vss gate n=2
C1 mid vss 1f
* XC ghost vss vss sky130_fd_pr__nfet_01v8
.ends dcc
.SUBCKT GATE Y A VP VN N=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A M VN sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM M A VN VN sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ENDS GATE
"""


def test_inner_nodes_of_a_nested_netlist():
    print("a corrector with one inner node and a gate holding one more")
    nodes = post.inner_nodes(post.subcircuits(NETLIST))
    assert nodes == {"mid", "xg.m"}
    with pytest.raises(post.RecordError):
        post.inner_nodes(post.subcircuits(NETLIST.replace("dcc", "dcd")))


def node_record(levels):
    lines = [f"node_min {name} {level}" for name, level in levels.items()]
    lines += [f"port_min {port} 0.0" for port in post.PORTS]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [("mid", "xg.m"), ("xg.m", "mid")])
def test_lowest_node_either_order(order):
    print(f"nodes {order[0]} at -0.25 V and {order[1]} at -0.05 V")
    value, name = post.lowest_node(node_record({order[0]: -0.25, order[1]: -0.05}), {"mid", "xg.m"})
    assert value == pytest.approx(-0.25) and name == order[0]


def test_lowest_node_takes_a_port():
    print("every inner node at 0 V and clk_out at -0.12 V")
    text = node_record({"mid": 0.0, "xg.m": 0.0}).replace("port_min clk 0.0", "port_min clk -0.12")
    assert post.lowest_node(text, {"mid", "xg.m"}) == (pytest.approx(-0.12), "port clk")


@pytest.mark.parametrize("broken", ["missing", "extra", "unmeasured", "garbled", "repeated", "no_port"])
def test_broken_node_record_fails(broken):
    print(f"a node record with {broken} entries")
    good = {"mid": -0.05, "xg.m": 0.1}
    text = {
        "missing": node_record({"mid": -0.05}),
        "extra": node_record({**good, "ghost": 0.0}),
        "unmeasured": node_record({**good, "mid": 1e9}),
        "garbled": node_record(good).replace("-0.05", "-0.05V"),
        "repeated": node_record(good) + "node_min mid 0.2\n",
        "no_port": node_record(good).replace("port_min dout 0.0\n", ""),
    }[broken]
    with pytest.raises(post.RecordError):
        post.lowest_node(text, {"mid", "xg.m"})


@pytest.mark.parametrize("deck", ["dcc.sp", "dcc_sweep.sp"])
def test_deck_measures_every_corrector_node(deck):
    print(f"the node list of {deck} against the corrector's netlist")
    text = (ROOT / "benches" / deck).read_text()
    listed = []
    for line in text.splitlines():
        if line.startswith("set nodes = ("):
            listed += [word for word in line.split("(", 1)[1].rstrip(")").split() if word != "$nodes"]
    assert set(listed) == post.inner_nodes(post.subcircuits(post.netlist_text(Path("/nonexistent"))))
    assert len(listed) == len(set(listed))
    ports = next(line for line in text.splitlines() if line.startswith("foreach node din"))
    assert ports.split()[2:] == list(post.PORTS)
