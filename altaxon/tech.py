# ----------------------------------------------------------------------
# tech.py -- SKY130 layer map and drawing rules
# ----------------------------------------------------------------------
"""Layer numbers and the design-rule values that the drawers use.

Rule names and values follow the SkyWater SKY130 PDK documentation,
section "Design Rules", subsection "Periphery Rules", and the GDS layer
numbers its section "GDS Layers Information". Every value is in nm.
"""

import dataclasses


class KitError(ValueError):
    """An unknown process kit, device kind or layer."""


# ---------------------------------------------------------------- layers

# (GDS layer, datatype) of each drawing layer, and of its label and pin
# purposes where the layer carries net names.
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "hvtp":     (78, 44),
    "lvtn":     (125, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "boundary": (235, 4),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}


# ---------------------------------------------------------------- rules

@dataclasses.dataclass(frozen=True)
class Rules:
    grid:              int = 5      # x.1b
    # wells and implants
    nwell_width:       int = 840    # nwell.1
    nwell_space:       int = 1270   # nwell.2a
    nwell_pdiff:       int = 180    # difftap.8, nwell enclosure of p+ diffusion
    nwell_ntap:        int = 180    # difftap.10, nwell enclosure of n+ tap
    nwell_ndiff:       int = 340    # difftap.9, n+ diffusion to nwell
    nwell_ptap:        int = 130    # difftap.11, p+ tap to nwell
    implant_width:     int = 380    # nsd.1 / psd.1
    implant_space:     int = 380    # nsd.2 / psd.2
    implant_enclosure: int = 125    # nsd.5a / psd.5a, of diffusion and tap
    vt_width:          int = 380    # hvtp.1, lvtn.1a
    vt_enclosure:      int = 180    # hvtp.3, lvtn.4b, of the gate
    # diffusion and tap
    diff_width:        int = 150    # difftap.1
    gate_width:        int = 420    # difftap.2, diffusion that forms a gate
    diff_space:        int = 270    # difftap.3
    # poly
    poly_width:        int = 150    # poly.1a
    lvt_length:        int = 350    # poly.1b, pfet_01v8_lvt gate
    poly_space:        int = 210    # poly.2
    poly_diff:         int = 75     # poly.4, field poly to diffusion
    poly_tap:          int = 55     # poly.5
    sd_extension:      int = 250    # poly.7, diffusion beyond the gate
    endcap:            int = 130    # poly.8, poly beyond the diffusion
    # licon
    licon:             int = 170    # licon.1
    licon_space:       int = 170    # licon.2
    diff_licon:        int = 40     # licon.5a
    diff_licon_end:    int = 60     # licon.5c, in one direction
    tap_licon_end:     int = 120    # licon.7, in one direction
    poly_licon:        int = 50     # licon.8
    poly_licon_end:    int = 80     # licon.8a, in one direction
    licon_gate:        int = 55     # licon.11
    poly_licon_diff:   int = 190    # licon.14
    poly_licon_pdiff:  int = 235    # licon.9 with psd.5a
    npc_licon:         int = 100    # licon.15
    npc_diff_licon:    int = 90     # licon.4
    # local interconnect
    li_width:          int = 170    # li.1
    li_space:          int = 170    # li.3
    li_licon_end:      int = 80     # li.5, in one direction
    li_area:           int = 56100  # li.6, nm2
    # mcon and met1
    mcon:              int = 170    # ct.1
    mcon_space:        int = 190    # ct.2
    met1_width:        int = 140    # m1.1
    met1_space:        int = 140    # m1.2
    met1_mcon:         int = 30     # m1.4
    met1_mcon_end:     int = 60     # m1.5, in one direction
    met1_area:         int = 83000  # m1.6, nm2
    # via and met2
    via:               int = 150    # via.1a
    via_space:         int = 170    # via.2
    met1_via:          int = 55     # via.4a
    met1_via_end:      int = 85     # via.5a, in one direction
    met2_width:        int = 140    # m2.1
    met2_space:        int = 140    # m2.2
    met2_via:          int = 55     # m2.4
    met2_via_end:      int = 85     # m2.5, in one direction
    met2_area:         int = 67600  # m2.6, nm2


# ---------------------------------------------------------------- devices

@dataclasses.dataclass(frozen=True)
class DeviceKind:
    name:       str     # the kit's model name
    polarity:   str     # "n" or "p"
    min_length: int     # nm
    marker:     str     # threshold-adjust layer over the gate, or ""


DEVICES = {
    "nfet_01v8":     DeviceKind("sky130_fd_pr__nfet_01v8", "n", 150, ""),
    "pfet_01v8":     DeviceKind("sky130_fd_pr__pfet_01v8", "p", 150, ""),
    "pfet_01v8_lvt": DeviceKind("sky130_fd_pr__pfet_01v8_lvt", "p", 350, "lvtn"),
    "pfet_01v8_hvt": DeviceKind("sky130_fd_pr__pfet_01v8_hvt", "p", 150, "hvtp"),
}


@dataclasses.dataclass(frozen=True)
class Kit:
    name:    str
    rules:   Rules
    layers:  dict
    labels:  dict
    pins:    dict
    devices: dict
    dbu:     float = 0.001   # um per database unit

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name!r}")
        return self.layers[name]

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device {kind!r}; it has {', '.join(sorted(self.devices))}")
        return self.devices[kind]


KITS = {"sky130": Kit("sky130", Rules(), LAYERS, LABELS, PINS, DEVICES)}


def kit(name="sky130"):
    """The kit of that name, or a KitError."""
    if name not in KITS:
        raise KitError(f"unknown process kit {name!r}; known: {', '.join(sorted(KITS))}")
    return KITS[name]
