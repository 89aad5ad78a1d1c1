import math

import numpy as np
import pytest

from sasilo import envelope
from sasilo.bench import BenchError

TIME = np.arange(0, 150e-9, 0.42e-9)


def damped(frequency, decay, final=0.9, size=0.04, phase=0.3):
    return final + size * np.exp(-decay * TIME) * np.cos(2 * np.pi * frequency * TIME + phase)


@pytest.mark.parametrize("frequency, decay", [(195e6, 1.1e9), (135e6, 2.3e8), (85e6, 5.0e8)])
def test_ring_gives_back_frequency_and_damping(frequency, decay):
    found = envelope.ring(TIME, damped(frequency, decay))
    assert found["frequency_hz"] == pytest.approx(frequency, abs=1.5e6)
    assert found["damping"] == pytest.approx(decay / math.hypot(decay, 2 * np.pi * frequency), abs=0.01)
    assert found["span"] == pytest.approx(np.ptp(damped(frequency, decay)[TIME < 120e-9]), rel=1e-9)


def test_ring_of_a_plain_exponential_is_fully_damped():
    found = envelope.ring(TIME, 0.9 - 0.04 * np.exp(-6e8 * TIME))
    assert found["damping"] > 0.99


def test_ring_tells_a_weak_damping_from_a_strong_one_in_either_order():
    weak, strong = (envelope.ring(TIME, damped(150e6, decay))["damping"] for decay in (1.5e8, 6e8))
    assert weak < 0.2 < 0.5 < strong


@pytest.mark.parametrize("broken", ["nan", "short", "backwards", "flat", "unequal"])
def test_ring_refuses_garbled_input(broken):
    time, values = TIME, damped(150e6, 3e8)
    if broken == "nan":
        values = values.copy()
        values[40] = np.nan
    elif broken == "short":
        time, values = time[:15], values[:15]
    elif broken == "backwards":
        time = time[::-1]
    elif broken == "flat":
        values = np.full_like(values, 0.9)
    else:
        values = values[:-1]
    with pytest.raises(BenchError):
        envelope.ring(time, values)
