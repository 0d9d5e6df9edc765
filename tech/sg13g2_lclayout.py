"""lclayout technology for IHP SG13G2"""
import os

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from ignis_carry import kit

RULES = kit.rule_table()
LAYERS = kit.layer_numbers()
ROW = kit.row_geometry()
PITCHES = kit.routing_pitches()

# Lengths are in nm, the database unit in metres
db_unit = 1e-9


def nm(length_um):
    return round(length_um * 1000)


def rule(name):
    """Value of a rule in the DRC deck's table, in nm."""
    if name not in RULES:
        raise kit.KitError(f"rule {name} is not in the DRC deck's rule table")
    return nm(RULES[name])


def area(name):
    """Value of an area rule in the DRC deck's table, in nm2."""
    if name not in RULES:
        raise kit.KitError(f"rule {name} is not in the DRC deck's rule table")
    return round(RULES[name] * 1e6)


def quoted(name, section, length_um):
    """A rule the deck's table lacks, as printed in the SG13G2 Layout Rules."""
    if name.replace(".", "_") in RULES:
        raise kit.KitError(f"rule {name}, quoted from section {section} of the SG13G2 Layout Rules, "
                           "is in the deck's table, so read it from there")
    return nm(length_um)


def on_grid(value):
    if value % rule("grid"):
        raise kit.KitError(f"{value} nm is off the {rule('grid')} nm drawing grid")
    return value


# Size the gates and the cell frame
gate_length = rule("Gat_a")
gate_length_nmos = rule("Gat_a1")
gate_length_pmos = rule("Gat_a2")
gate_extension = rule("Gat_c")

contacted_gate_pitch = on_grid(rule("Gat_a") + 2 * rule("Cnt_f") + rule("Cnt_a"))
unit_cell_width = contacted_gate_pitch
unit_cell_height = nm(ROW["row_height"])
power_rail_width = nm(ROW["rail_width"])

# Keep the gate end caps clear of the kit's tap strip under the rail
tap_strip_half = nm(ROW["tap_strips"][0][3])
transistor_offset_y = on_grid(max(tap_strip_half + rule("Gat_d") + rule("Gat_c"),
                                  tap_strip_half + rule("Act_b")))

minimum_gate_width_nfet = rule("Act_a")
minimum_gate_width_pfet = rule("Act_a")
transistor_channel_width_sizing = 1

# Set the routing grid
routing_grid_pitch_x = on_grid(unit_cell_width // 2)
routing_grid_pitch_y = nm(PITCHES["Metal1"][1])
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0

# Drop the Metal1 tracks next to the rails. lclayout does not space its own
# wires from the drawn rails of the same layer, and a 0.16 um wire on the
# first track above the 0.44 um rail would break M1.b.
rail_clearance = power_rail_width // 2 + rule("M1_b") + rule("M1_a") // 2
grid_ys = [0] + [y for y in range(routing_grid_pitch_y, unit_cell_height, routing_grid_pitch_y)
                 if rail_clearance <= y <= unit_cell_height - rail_clearance] + [unit_cell_height]

pin_layer = l_metal1
power_layer = [l_metal1]
minimum_pin_width = rule("M1_a")

routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
    l_metal2: "hv",
}

# Set IGNIS_LCLAYOUT_METAL2=no to route on GatPoly and Metal1 alone
METAL2 = os.environ.get("IGNIS_LCLAYOUT_METAL2", "yes")
if METAL2 not in ("yes", "no"):
    raise kit.KitError(f"IGNIS_LCLAYOUT_METAL2 must be yes or no, not {METAL2!r}")
if METAL2 == "no":
    del routing_layers[l_metal2]

# Weight Metal2 above GatPoly and Metal1
orientation_change_penalty = 100
weights_horizontal = {l_poly: 20, l_metal1: 10, l_metal2: 40}
weights_vertical = {l_poly: 20, l_metal1: 10, l_metal2: 40}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_pplus): 1,
    (l_metal1, l_nplus): 1,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 5000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# Size the cuts
via_size = {
    l_ndiff_contact: rule("Cnt_a"),
    l_pdiff_contact: rule("Cnt_a"),
    l_poly_contact: rule("Cnt_a"),
    l_via1: rule("V1_a"),
}

# Space the layers
min_spacing = {
    (l_ndiffusion, l_ndiffusion): rule("Act_b"),
    (l_pdiffusion, l_pdiffusion): rule("Act_b"),
    (l_ndiffusion, l_pdiffusion): rule("Act_b"),
    (l_poly, l_poly): rule("Gat_b"),
    (l_poly, l_ndiffusion): rule("Gat_d"),
    (l_poly, l_pdiffusion): rule("Gat_d"),
    (l_ndiff_contact, l_ndiff_contact): rule("Cnt_b"),
    (l_pdiff_contact, l_pdiff_contact): rule("Cnt_b"),
    (l_ndiff_contact, l_pdiff_contact): rule("Cnt_b"),
    (l_poly_contact, l_poly_contact): rule("Cnt_b"),
    (l_poly_contact, l_ndiff_contact): rule("Cnt_b"),
    (l_poly_contact, l_pdiff_contact): rule("Cnt_b"),
    (l_poly, l_ndiff_contact): rule("Cnt_f"),
    (l_poly, l_pdiff_contact): rule("Cnt_f"),
    (l_poly_contact, l_ndiffusion): rule("Cnt_e"),
    (l_poly_contact, l_pdiffusion): rule("Cnt_e"),
    (l_metal1, l_metal1): rule("M1_b"),
    (l_via1, l_via1): rule("V1_b"),
    (l_metal2, l_metal2): rule("Mn_b"),
    (l_nwell, l_nwell): rule("NW_b"),
    (l_nwell, l_pplus): rule("NW_f"),
    (l_ndiffusion, l_pplus): rule("Act_b"),
    (l_pdiffusion, l_nplus): rule("Act_b"),
    # SG13G2 draws no PWell, the substrate outside NWell is the PWell
    (l_nwell, l_pwell): 0,
}

minimum_width = {
    l_ndiffusion: rule("Act_a"),
    l_pdiffusion: rule("Act_a"),
    l_poly: rule("Gat_a"),
    l_metal1: rule("M1_a"),
    l_metal2: rule("Mn_a"),
    l_nwell: rule("NW_a"),
}
wire_width = {
    l_poly: rule("Gat_a"),
    l_metal1: rule("M1_a"),
    l_metal2: rule("Mn_a"),
}
wire_width_horizontal = dict(wire_width)

# Enclose the cuts. lclayout draws the same margin on every side of a cut,
# so the Metal1 and Metal2 endcap values are used all round.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule("Cnt_c"),
    (l_pdiffusion, l_pdiff_contact): rule("Cnt_c"),
    (l_nplus, l_ndiff_contact): rule("Cnt_c"),
    (l_pplus, l_pdiff_contact): rule("Cnt_c"),
    (l_nwell, l_nplus): rule("NW_e"),
    (l_pwell, l_pplus): 0,
    (l_nwell, l_pdiffusion): rule("NW_c"),
    (l_pwell, l_ndiffusion): 0,
    (l_poly, l_poly_contact): rule("Cnt_d"),
    (l_metal1, l_ndiff_contact): rule("M1_c1"),
    (l_metal1, l_pdiff_contact): rule("M1_c1"),
    (l_metal1, l_poly_contact): rule("M1_c1"),
    (l_metal1, l_via1): rule("V1_c1"),
    # SG13G2 Layout Rules, section 5.17 Metal(n=2-5): Mn.c1 Min. Metal(n) endcap enclosure of Via(n-1)
    (l_metal2, l_via1): quoted("Mn.c1", "5.17", 0.05),
}

minimum_notch = {
    l_ndiffusion: rule("Act_b"),
    l_pdiffusion: rule("Act_b"),
    l_poly: rule("Gat_b"),
    l_metal1: rule("M1_b"),
    l_metal2: rule("Mn_b"),
    l_nwell: rule("NW_b"),
}

min_area = {
    l_poly: area("Gat_e"),
    l_metal1: area("M1_d"),
    l_metal2: area("Mn_d"),
}

# Gaps under the spacing rule are filled on GatPoly as well as on NWell,
# because the router stacks gate contacts of one net on neighbouring grid rows
# and their pads broke Gat.b. lclayout's own LVS check refuses any short this
# makes. Metal1 and Metal2 stay out, because filling there joined different nets.
connectable_layers = {l_nwell, l_poly}

# Map the output layers. PMOS Activ gets no pSD here, because the finishing
# pass draws pSD over the PMOS row as the kit cells have it.
output_map = {
    l_ndiffusion: LAYERS["Activ"],
    l_pdiffusion: LAYERS["Activ"],
    l_nplus: LAYERS["Activ"],
    l_pplus: [LAYERS["Activ"], LAYERS["pSD"]],
    l_nwell: LAYERS["NWell"],
    l_poly: LAYERS["GatPoly"],
    l_ndiff_contact: LAYERS["Cont"],
    l_pdiff_contact: LAYERS["Cont"],
    l_poly_contact: LAYERS["Cont"],
    l_metal1: LAYERS["Metal1"],
    l_metal1_label: LAYERS["Metal1.label"],
    l_metal1_pin: LAYERS["Metal1.pin"],
    l_via1: LAYERS["Via1"],
    l_metal2: LAYERS["Metal2"],
    l_metal2_label: LAYERS["Metal2.label"],
    l_metal2_pin: LAYERS["Metal2.pin"],
    l_abutment_box: LAYERS["prBoundary"],
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]
