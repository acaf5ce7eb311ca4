# ----------------------------------------------------------------------------
# test_channel.py - error count, acquisition time and the held-logic deck
# ----------------------------------------------------------------------------
import pytest

from measure.channel import acquire_time, count_errors, op_deck, preamp_gain
from measure.waveform import MeasureError

HITS = [(20.0, 1e-6), (3.0, 3.5e-6), (40.0, 6e-6)]


# ----------------------------------------------------------------------------
# errors
# ----------------------------------------------------------------------------
def test_clean_pattern_has_no_errors():
    assert count_errors([1.01e-6, 6.01e-6], HITS, 0.5e-6) == 0


def test_missed_hit_counts():
    assert count_errors([6.01e-6], HITS, 0.5e-6) == 1


def test_edge_on_small_pulse_counts():
    assert count_errors([1.01e-6, 3.51e-6, 6.01e-6], HITS, 0.5e-6) == 1


def test_double_edge_and_stray_edge_count():
    assert count_errors([1.01e-6, 1.05e-6, 6.01e-6], HITS, 0.5e-6) == 1
    assert count_errors([1.01e-6, 2.5e-6, 6.01e-6], HITS, 0.5e-6) == 1


def test_edges_before_start_are_not_judged():
    assert count_errors([0.2e-6, 6.01e-6], HITS, 5e-6) == 0


# ----------------------------------------------------------------------------
# acquisition
# ----------------------------------------------------------------------------
SAMPLES = [(2e-6, 1.0), (5e-6, 0.2), (8e-6, -0.5), (11e-6, 0.1)]


def test_last_sample_outside_band():
    assert acquire_time(SAMPLES, 1e-6) == pytest.approx(7e-6)
    assert acquire_time(list(reversed(SAMPLES)), 1e-6) == pytest.approx(7e-6)


def test_band_edge():
    assert acquire_time([(4e-6, 0.31)], 1e-6) == pytest.approx(3e-6)
    assert acquire_time([(4e-6, 0.29)], 1e-6) == 0.0


def test_preamp_gain_from_pulse():
    time = [index * 1e-9 for index in range(100)]
    source = [0.005 + (0.16 if 20 <= index <= 30 else 0.0) for index in range(100)]
    output = [0.001 + 1.5 * (value - 0.005) for value in source]
    wave = {"time": time, "vd": source, "o1d": output}
    assert preamp_gain(wave, [(20.0, 15e-9)], 0.001, 0.005, 0.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        preamp_gain(wave, [(80.0, 15e-9)], 0.001, 0.005, 0.0)


# ----------------------------------------------------------------------------
# held-logic deck
# ----------------------------------------------------------------------------
LOGIC_NODES = ("u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 "
               "ub3 ub2 ub1 ub0 uy3 uy2 uy1 uy0 ua1 ua0")
BUFFERS = "\n".join(f"xb{node} a{node} {node} vdd 0 sg13g2_buf_1" for node in LOGIC_NODES.split())
DECK = f"""* title
vdd vdd 0 1.2
acontrol [d_clk]
+ [d_out] disc_ctrl
.model disc_ctrl d_cosim simulation="ivlng"
adac [d_out] [{LOGIC_NODES}] to_analog
.model to_analog dac_bridge(out_high=1.2)
{BUFFERS}
xb u3 t3 vdd 0 sg13g2_buf_1
+ extra
.control
tran 1n 1u
.endc
.end
"""


def test_op_deck_holds_logic():
    text = op_deck(DECK)
    assert "acontrol" not in text and "d_cosim" not in text and "dac_bridge" not in text
    assert "tran" not in text
    assert "vheld_u3 u3 0 {vdd}" in text
    assert "vheld_u4 u4 0 0" in text
    assert "vheld_ua1 ua1 0 0" in text
    assert "+ extra" in text
    assert text.count(".end\n") == 1


def test_op_deck_without_logic_nodes_fails():
    with pytest.raises(MeasureError):
        op_deck("* title\nvdd vdd 0 1.2\n.end\n")
