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
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "poly_res": (66, 13),
    "urpm":     (79, 20),
    "pnpid":    (82, 44),
    "boundary": (235, 4),
}

LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "li":   (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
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
    met1_space_wide:   int = 280    # m1.3b, to met1 wider than 3 um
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
    met2_space_wide:   int = 280    # m2.3b, to met2 wider than 3 um
    met2_via:          int = 55     # m2.4
    met2_via_end:      int = 85     # m2.5, in one direction
    met2_area:         int = 67600  # m2.6, nm2
    # via2 and met3
    via2:              int = 200    # via2.1a
    via2_space:        int = 200    # via2.2
    met2_via2:         int = 40     # via2.4
    met2_via2_end:     int = 85     # via2.5, in one direction
    met3_via2:         int = 65     # m3.4
    met3_width:        int = 300    # m3.1
    met3_space:        int = 300    # m3.2
    met3_space_wide:   int = 400    # m3.3d, to met3 wider than 3 um
    met3_area:         int = 240000 # m3.6, nm2
    # via3 and met4
    via3:              int = 200    # via3.1
    via3_space:        int = 200    # via3.2
    met3_via3:         int = 60     # via3.4
    met3_via3_end:     int = 90     # via3.5, in one direction
    met4_via3:         int = 65     # m4.3
    met4_width:        int = 300    # m4.1
    met4_space:        int = 300    # m4.2
    met4_space_wide:   int = 400    # m4.5b, to met4 wider than 3 um
    met4_area:         int = 240000 # m4.4a, nm2
    # precision poly resistor
    res_width:         int = 350    # rpm.1b, res_xhigh_po_0p35 body
    res_min_length:    int = 500    # lmin of res_xhigh_po_0p35 in the kit's Magic generator
    res_space:         int = 480    # poly.9, resistor to poly, diff or tap
    res_slot_width:    int = 190    # licon.1b
    res_slot_length:   int = 2000   # licon.1c
    res_slot_space:    int = 510    # licon.2c, slots side by side
    urpm_width:        int = 1270   # urpm.1a
    urpm_enclosure:    int = 200    # rpm.3, of the resistor poly
    res_psdm:          int = 110    # rpm.4, psdm enclosure of the resistor poly
    res_npc:           int = 95     # rpm.5, npc enclosure of the resistor poly
    # MiM capacitor
    capm_width:        int = 1000   # capm.1
    capm_space:        int = 840    # capm.2a
    plate_space:       int = 1200   # capm.2b, between bottom plates
    met3_capm:         int = 140    # capm.3
    capm_via3:         int = 140    # capm.4
    mim_min:           int = 2000   # cap_mim_m3_1 wmin and lmin of the kit's device generator
    mim_max:           int = 30000  # cap_mim_m3_1 wmax and lmax of the kit's device generator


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
    elements: dict
    dbu:     float = 0.001   # um per database unit

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name!r}")
        return self.layers[name]

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device {kind!r}; it has {', '.join(sorted(self.devices))}")
        return self.devices[kind]

    def element(self, kind):
        if kind not in self.elements:
            raise KitError(f"kit {self.name} has no element {kind!r}; it has {', '.join(sorted(self.elements))}")
        return self.elements[kind]


@dataclasses.dataclass(frozen=True)
class ElementKind:
    """A kit device other than a transistor, netlisted as a subcircuit."""

    name:      str     # the kit's model name
    terminals: tuple   # in the model's order
    sizes:     tuple   # parameters written on the instance, in um


ELEMENTS = {
    "res_xhigh_po_0p35": ElementKind("sky130_fd_pr__res_xhigh_po_0p35", ("r0", "r1", "sub"), ("l",)),
    "cap_mim_m3_1":      ElementKind("sky130_fd_pr__cap_mim_m3_1", ("c0", "c1"), ("w", "l")),
    "pnp_05v5":          ElementKind("sky130_fd_pr__pnp_05v5_W3p40L3p40", ("c", "b", "e"), ()),
}


# ---------------------------------------------------------------- models

# tt values of the kit's combined cap_mim_m3_1 model, C = area * (w + dw) * (l + dw)
MIM_MODEL = {
    "area": 2.0e-15,   # F/um2, sw_cap_mim_ca
    "dw":   0.15,      # um, sw_cap_mim_dw
}


KITS = {"sky130": Kit("sky130", Rules(), LAYERS, LABELS, PINS, DEVICES, ELEMENTS)}


def kit(name="sky130"):
    """The kit of that name, or a KitError."""
    if name not in KITS:
        raise KitError(f"unknown process kit {name!r}; known: {', '.join(sorted(KITS))}")
    return KITS[name]
