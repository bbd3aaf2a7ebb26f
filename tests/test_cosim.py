import pytest

from gmcell import cosim
from gmcell.ngspice import SimulationError


@pytest.mark.parametrize("code", [0, 1, 22, 32, 38, 62, 63])
def test_serial_load_carries_the_code_msb_first(code):
    assert cosim.SerialLoad(code).sampled_code() == code


def test_serial_load_order_is_msb_first():
    load = cosim.SerialLoad(0b100000)
    waves = load.waves()
    first, last = load.edges[0], load.edges[cosim.BITS - 1]
    assert cosim._level_at(waves["sdi"], first) == 1
    assert cosim._level_at(waves["sdi"], last) == 0


def test_serial_load_updates_after_the_word():
    load = cosim.SerialLoad(5)
    waves = load.waves()
    assert load.update_edge > load.edges[cosim.BITS - 1]
    for edge in load.edges[:cosim.BITS]:
        assert cosim._level_at(waves["upd"], edge) == 0
    assert cosim._level_at(waves["rst_n"], load.reset_at + 10e-9) == 0
    assert cosim._level_at(waves["rst_n"], load.edges[0]) == 1


@pytest.mark.parametrize("code", [-1, 64, 3.0, "7"])
def test_serial_load_refuses_a_bad_code(code):
    with pytest.raises(ValueError):
        cosim.SerialLoad(code)


def test_code_from_pins_reads_lsb_first():
    assert cosim.code_from_pins([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert cosim.code_from_pins([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    assert cosim.code_from_pins([0, 1.62, 1.62, 0, 1.62, 0], 1.62) == 22


def test_code_from_pins_refuses_a_pin_at_mid_supply():
    with pytest.raises(SimulationError):
        cosim.code_from_pins([0.9, 0, 0, 0, 0, 0], 1.8)


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0 0.9\n 1e-9 0.91\n 2e-9 0.92\n")
    columns = cosim.read_columns(path, ["time", "v(out)"])
    assert list(columns["v(out)"]) == [0.9, 0.91, 0.92]


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 0.9\n 1e-9 x\n",
                                  " time v(out)\n 0 0.9 1\n 1e-9 0.9 1\n"])
def test_read_columns_refuses_garbled_data(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        cosim.read_columns(path, ["time", "v(out)"])


def test_read_columns_refuses_a_missing_file_or_column(tmp_path):
    with pytest.raises(SimulationError):
        cosim.read_columns(tmp_path / "none.txt", ["time"])
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0 0.9\n 1e-9 0.91\n")
    with pytest.raises(SimulationError):
        cosim.read_columns(path, ["time", "v(d0)"])


def test_sequence_of_two_loads():
    first = cosim.SerialLoad(22)
    second = cosim.SerialLoad(23, start=first.done + 1e-6, reset=False)
    waves = cosim.sequence([first, second])
    assert cosim.sampled_code(waves, first) == 22
    assert cosim.sampled_code(waves, second) == 23
    assert all(level == 1 for time, level in waves["rst_n"] if time > first.done)


def test_sequence_refuses_overlapping_loads():
    first = cosim.SerialLoad(22)
    with pytest.raises(ValueError):
        cosim.sequence([first, cosim.SerialLoad(23, start=first.done - 100e-9, reset=False)])
