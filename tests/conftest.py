import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gmcell import post  # noqa: E402


def _write_follower(folder, g=40e-6, c_out=5e-12):
    """Tian injection files of an ideal integrator, Gm g into c_out, as the follower deck writes them."""
    frequency = np.logspace(2, 8, 121)
    s = 2j * np.pi * frequency
    y_driver, y_load = 1e-8 + s * c_out, s * 1e-15
    v_load = y_driver / (y_driver + g + y_load)
    v_driver = v_load - 1
    i_probe = -y_load / (g + y_driver + y_load)
    for code in post.CODES:
        rows = np.column_stack([frequency, v_driver.real, v_driver.imag, frequency, v_load.real, v_load.imag])
        np.savetxt(folder / f"loop_voltage_code{code}.txt", rows)
        np.savetxt(folder / f"loop_current_code{code}.txt", np.column_stack([frequency, i_probe.real, i_probe.imag]))


@pytest.fixture
def write_follower():
    return _write_follower
