"""The loop bench's reading of its wrdata files"""

import numpy as np
import pytest

from benches import loop, spice


def test_distinct_times_drop_repeated_rows_only():
    data = np.array([[0.0, 1.0], [1e-9, 2.0], [1e-9, 3.0], [2e-9, 4.0]])
    kept = loop.distinct_times(data)
    assert kept[:, 0].tolist() == [0.0, 1e-9, 2e-9]
    assert kept[:, 1].tolist() == [1.0, 2.0, 4.0]


def test_distinct_times_fail_on_falling_time():
    with pytest.raises(spice.SimulationError):
        loop.distinct_times(np.array([[0.0, 1.0], [2e-9, 2.0], [1e-9, 3.0]]))
