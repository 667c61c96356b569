import numpy as np
import pytest

from apex_spread import worker


class Waves:
    def __init__(self, **arrays):
        self.arrays = {name.replace("_", "(", 1) + ")" if name != "time" else name: np.asarray(value, float)
                       for name, value in arrays.items()}

    def array(self, name):
        return self.arrays[name]


TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
RISING_INPUT = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]    # crosses 0.9 at t = 1.5
FALLING_OUTPUT = [1.8, 1.8, 1.8, 0.0, 0.0, 0.0]  # crosses 0.9 at t = 2.5


def test_delay_by_hand():
    waves = Waves(time=TIME, v_a=RISING_INPUT, v_y=FALLING_OUTPUT)
    value = worker.measure(waves, ["d", "delay", "v(a)", "rise", "0.9", "v(y)", "fall", "0.9"])
    assert value == pytest.approx(1.0)


def test_slew_by_hand_both_edges():
    falling = Waves(time=TIME, v_y=FALLING_OUTPUT)
    assert worker.measure(falling, ["s", "slew", "v(y)", "fall", "0.36", "1.44"]) == pytest.approx(0.6)
    rising = Waves(time=TIME, v_y=[0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    assert worker.measure(rising, ["s", "slew", "v(y)", "rise", "0.36", "1.44"]) == pytest.approx(0.6)


def test_missing_crossing_is_none_so_the_window_doubles():
    waves = Waves(time=TIME, v_a=RISING_INPUT, v_y=[1.8] * 6)
    assert worker.measure(waves, ["d", "delay", "v(a)", "rise", "0.9", "v(y)", "fall", "0.9"]) is None
    assert worker.measure(waves, ["s", "slew", "v(y)", "fall", "0.36", "1.44"]) is None


def test_wrong_edge_is_not_taken():
    waves = Waves(time=TIME, v_a=RISING_INPUT, v_y=FALLING_OUTPUT)
    assert worker.measure(waves, ["d", "delay", "v(a)", "rise", "0.9", "v(y)", "rise", "0.9"]) is None


def test_charge_by_hand():
    # 1 pC on each ramp and 2 pC on the plateau, 4 pC in all
    waves = Waves(time=[0.0, 1e-9, 2e-9, 3e-9], i_v=[0.0, 2e-3, 2e-3, 0.0])
    assert worker.measure(waves, ["q", "charge", "i(v)"]) == pytest.approx(4e-12, rel=1e-6, abs=0)


def test_input_that_never_switches_fails():
    waves = Waves(time=TIME, v_a=[0.0] * 6, v_y=FALLING_OUTPUT)
    with pytest.raises(worker.DeckError):
        worker.measure(waves, ["d", "delay", "v(a)", "rise", "0.9", "v(y)", "fall", "0.9"])


def test_garbled_directive_fails():
    waves = Waves(time=TIME, v_y=FALLING_OUTPUT)
    with pytest.raises(worker.DeckError):
        worker.measure(waves, ["x", "settle", "v(y)"])


def test_deck_without_control_block_fails():
    with pytest.raises(worker.DeckError):
        worker.split_deck("* title\nR1 a 0 1\n.end\n")


def test_output_switching_before_the_input_midpoint_gives_a_negative_delay():
    # slow ramp crossing 0.9 V at t = 3.5, output falling through 0.9 V at t = 2.5
    waves = Waves(time=TIME, v_a=[0.0, 0.0, 0.3, 0.6, 1.2, 1.8], v_y=FALLING_OUTPUT)
    value = worker.measure(waves, ["d", "delay", "v(a)", "rise", "0.9", "v(y)", "fall", "0.9"])
    assert value == pytest.approx(-1.0)
