import os
import shutil
import subprocess
from pathlib import Path

from gmcell import bench

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "cells" / f"{bench.TOP}.sym"
PLACED = ROOT / "tests" / "cases" / "hurdlefree_gm_place.sch"


def xschem_netlist(schematic, folder):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    settings = folder / "xschemrc"
    settings.write_text(f'set XSCHEM_LIBRARY_PATH "${{XSCHEM_SHAREDIR}}/xschem_library:{ROOT / "cells"}"\n')

    # own home, so that the user's xschemrc is not read and the recent-files list is left alone
    environment = dict(os.environ, HOME=str(folder))
    environment.pop("DISPLAY", None)
    output = folder / "netlist"
    result = subprocess.run([xschem, "-x", "-q", "-r", "-n", "-s", "--rcfile", str(settings), "-o", str(output),
                             str(schematic)], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    path = output / f"{schematic.stem}.spice"
    assert result.returncode == 0 and path.exists(), f"xschem wrote no netlist:\n{result.stdout}{result.stderr}"
    return path.read_text()


def symbol_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["B", "5"]:
            left, top, right, bottom = (float(word) for word in words[2:6])
            name = next(word for word in words[6:] if word.strip("{").startswith("name=")).strip("{}")[5:]
            pins[name] = ((left + right) / 2, (top + bottom) / 2)
    return pins


def test_placed_symbol_netlists_with_the_subcircuit_ports(tmp_path):
    text = xschem_netlist(PLACED, tmp_path)
    instances = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    assert len(instances) == 1, text
    ports = bench.subcircuit_ports(ROOT / "cells" / f"{bench.TOP}.spice", bench.TOP)
    assert instances[0][-1] == bench.TOP
    assert instances[0][1:-1] == ports


def test_symbol_pin_sides():
    pins = symbol_pins(SYMBOL)
    assert list(pins) == bench.subcircuit_ports(ROOT / "cells" / f"{bench.TOP}.spice", bench.TOP)
    x, y = zip(*pins.values())
    assert all(pins[name][0] == min(x) for name in ("INP", "INN", "IBIAS"))
    assert pins["OUT"][0] == max(x)
    assert pins["VDD"][1] == min(y)
    assert all(pins[name][1] == max(y) for name in ("VSS", "D0", "D1", "D2", "D3", "D4", "D5", "PD"))
    assert [pins[f"D{bit}"][0] for bit in range(6)] == sorted(pins[f"D{bit}"][0] for bit in range(6))
