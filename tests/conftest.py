import math

import pytest

from bulvgen import cells, template


@pytest.fixture(scope="session")
def inverter():
    return cells.build("bu_inv_1")


@pytest.fixture(scope="session")
def tap_cell():
    return cells.build("bu_tap")


@pytest.fixture(scope="session")
def tech():
    return template.tech_file()


def ramp_share(time, ramp, tau):
    """Output of an RC stage, as a share of the swing, a time after its input ramp starts."""
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * math.expm1(ramp / tau) * math.exp(-time / tau)


def ramp_response(level, ramp, tau):
    """Time after the input ramp starts at which an RC stage's output crosses a share of the swing."""
    low, high = 0.0, ramp + 60 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_share(middle, ramp, tau) < level else (low, middle)
    return (low + high) / 2
