# ----------------------------------------------------------------------
# test_bias.py -- bias operating points of the column schematic
# ----------------------------------------------------------------------

import math
import pathlib

import pytest

from altaxon.cells import column
from altaxon.measure import resistance, spice
from altaxon.primitives import res_array
from test_res_array import hand

BOLTZMANN = 1.380649e-23     # J/K
CHARGE = 1.602176634e-19     # C
TIMEOUT = 120                # s, one operating point of the column takes about 5 s
PSYN = 100e-9                # A, the column's PSYN diode current at tt

# branch B of the core: the two B fingers of the pair, drains on PBIAS
BRANCH_B = " + ".join(f"@m.xdut.xbias.xpair.{finger}.msky130_fd_pr__nfet_01v8[id]" for finger in ("xm2", "xm3"))


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def operating_point(netlist, section, res, temp, probes):
    """The probes of the enabled column, VMEM at 0.45 V and every code 7."""
    library = spice.library_path()
    lines = [f"* column_1x4 bias at {section}, res {res}, {temp} C", *spice.models(library, section, res)]
    lines += [f'.include "{netlist}"',
              f".temp {temp}",
              "Vdd  vdd  0 1.8",
              "Vmem vmem 0 0.45",
              f"Xdut vdd 0 vdd vmem {' '.join(['vdd'] * len(column.code_ports()))} spike column_1x4",
              ".control",
              "set num_threads=1",
              "op"]
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", TIMEOUT)
    return {name: spice.value(log, name) for name in probes}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("bias") / "column_1x4.spice"
    path.write_text(column.circuit().spice())
    return path


# ---------------------------------------------------------------- tt

def test_psyn_current_at_tt(netlist):
    # 28 units at codes 7 carry 2.8 times the PSYN diode current into VMEM
    psyn = operating_point(netlist, "tt", "nom", 27, {"psyn_a": "i(vmem) / 2.8"})["psyn_a"]
    core = thermal_voltage(27) * math.log(8) / hand(res_array.SEGMENTS, res_array.LENGTH)
    assert psyn == pytest.approx(PSYN, rel=0.10)
    assert psyn == pytest.approx(core / 2, rel=0.15)


# ---------------------------------------------------------------- ss_cold

def test_core_current_at_ss_cold(netlist):
    resistor = pathlib.Path(netlist).with_name("res_array.spice")
    resistor.write_text(res_array.circuit().spice())
    ohms = resistance.run(resistor, "res_array", "ss", "high", -40)
    core = operating_point(netlist, "ss", "high", -40, {"core_a": BRANCH_B})["core_a"]
    assert core == pytest.approx(thermal_voltage(-40) * math.log(8) / ohms, rel=0.15)
