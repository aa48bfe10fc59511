# ----------------------------------------------------------------------
# test_neuron.py -- neuron devices, layout and reset pulse
# ----------------------------------------------------------------------

import functools
import pathlib
import sys
import tempfile

import pytest

from altaxon.cells import neuron
from altaxon.layout import Drawing
from altaxon.measure import spice
from altaxon.primitives import mim_array
from altaxon.tech import KitError
from test_mim_array import run

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/neuron.spice"
TIMEOUT = 120                    # s, a 40 us transient of the neuron alone takes about 3 s
CURRENT = 80e-9                  # A, 8 LSB
PULSE = (50e-9, 100e-9)          # s, reset pulse
CORNERS = {                      # section, res, temperature
    "tt":      ("tt", "nom",  27),
    "ss_cold": ("ss", "high", -40),
    "ff_hot":  ("ff", "low",  85),
}


# ---------------------------------------------------------------- devices

def test_ports_and_capacitor():
    description = neuron.circuit()
    assert description.ports == ["VDD", "VSS", "EN", "VMEM", "SPIKE"]
    (instance,) = description.instances
    assert instance.circuit.spice() == mim_array.circuit().spice()
    assert instance.nets == ("VMEM", "VSS")


def test_no_short_pmos():
    # design review finding 3: a PMOS that is off while disabled leaks unless L >= 0.25 um
    short = [device.name for device in neuron.circuit().devices
             if getattr(device, "kind", "") == "pfet_01v8" and device.l < 250]
    assert not short


def test_reset_held_while_disabled():
    devices = {device.name: device for device in neuron.circuit().devices}
    assert (devices["MNE"].d, devices["MNE"].g, devices["MNE"].s) == ("VMEM", "ENB", "VSS")
    assert (devices["MPE"].g, devices["MNN"].g, devices["MPE"].d) == ("EN", "EN", "ENB")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        neuron.circuit(kit_name="nokit")


# ---------------------------------------------------------------- layout

def test_layout_pins_and_children():
    cell = neuron.layout(Drawing())
    top = cell.bbox.top
    for port in neuron.PORTS:
        (pin,) = [rect for layer, rect in cell.terminal(port) if layer == "met2"]
        assert pin.top == top
    assert [placement.child.name for placement in cell.placements].count("mim_array") == 1


# ---------------------------------------------------------------- reset pulse

@functools.cache
def extracted():
    """Build the neuron from the current source and extract it with signoff, once."""
    run(sys.executable, "-m", "altaxon.build", "neuron", "--out", "build")
    run("signoff", "extract", "signoff/column.toml", "neuron", "--out", tempfile.mkdtemp(prefix="neuron_"))
    return EXTRACTED.read_text()


def transient(tmp_path, corner, enable, measures, text=None):
    """The neuron alone, fed 80 nA from VDD, EN rising at 1 us unless enable is False.

    text is the neuron's netlist, its schematic unless given.
    """
    section, res, temp = CORNERS[corner]
    netlist = tmp_path / "neuron.spice"
    netlist.write_text(text or neuron.circuit().spice())
    lines = [f"* neuron reset at {corner}", *spice.models(spice.library_path(), section, res),
             f'.include "{netlist}"',
             f".temp {temp}",
             "Vdd vdd 0 1.8",
             f"Ven en 0 dc 0 pwl(0 0 1u 0 1.01u {1.8 * enable})",
             f"Iin vdd vmem {CURRENT}",
             "X1 vdd 0 en vmem spike neuron",
             ".options method=gear",
             ".control",
             "set num_threads=1",
             "tran 1n 20u 0 5n",
             *measures,
             ".endc",
             ".end"]
    return spice.run("\n".join(lines) + "\n", TIMEOUT)


PULSE_MEASURES = ["meas tran pulse trig v(x1.r) val=0.9 rise=2 targ v(x1.r) val=0.9 fall=2",
                  'echo "pulse_s = $&pulse"']


@pytest.mark.parametrize("corner", CORNERS)
def test_reset_pulse(tmp_path, corner):
    pulse = spice.value(transient(tmp_path, corner, True, PULSE_MEASURES), "pulse_s")
    assert PULSE[0] <= pulse <= PULSE[1], f"reset pulse {pulse * 1e9:.1f} ns at {corner}"


# the wiring of Z once lengthened the pulse from 72 to 165 ns at tt, which
# the schematic alone did not show
@pytest.mark.parametrize("corner", CORNERS)
def test_reset_pulse_extracted(tmp_path, corner):
    pulse = spice.value(transient(tmp_path, corner, True, PULSE_MEASURES, extracted()), "pulse_s")
    assert PULSE[0] <= pulse <= PULSE[1], f"reset pulse {pulse * 1e9:.1f} ns at {corner}, extracted"


def test_disabled_holds_vmem(tmp_path):
    measures = ["meas tran high_v max v(vmem) from=1u to=20u", 'echo "vmem_v = $&high_v"']
    log = transient(tmp_path, "tt", False, measures)
    (line,) = [line for line in log.splitlines() if line.startswith("vmem_v =")]
    assert float(line.split("=")[1]) < 1e-3
