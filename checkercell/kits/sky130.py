from checkercell.sizing import Device

NAME = "sky130"
PDK_DIR = "sky130A"
VDD = 1.8
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"
MODEL_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff"}
MISMATCH_SECTIONS = {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"}
SPICE_INIT = ["set skywaterpdk"]
SPICE_OPTIONS = ["scale=1e-6"]
NETLIST_UNIT = 1.0          # device sizes are written in um

# DEVICES
PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
MAX_SEGMENT_LENGTH = 20.0   # combined models bin pfet_01v8 up to L = 20 um
MIN_SOURCE_WIDTH = MIN_WIDTH

# SIZING
UNIT_CURRENT = 10e-9        # A, the LSB the sources were characterised at
UNARY_SOURCE = Device(width=1.0, length=16.0, count=2)
CASCODE = Device(width=1.0, length=1.0)
BINARY_TRIM = {4: 14.9, 2: 12.7, 1: 8.6}     # um, segment at VDD of each binary source, trimmed at tt
SWITCH = Device(width=0.42, length=0.15)

# DIGITAL, L 0.25 UM TO CUT LEAKAGE AT FF AND 125 C
LOGIC_NMOS = Device(width=0.42, length=0.25)
LOGIC_PMOS = Device(width=0.42, length=0.25)
BUFFER_PULL_DOWN = Device(width=0.42, length=0.25)
BUFFER_PULL_UP = Device(width=0.42, length=0.25)   # in series with BUFFER_GATE, so Y rises once the other switch is on
BUFFER_GATE = Device(width=0.42, length=0.25)      # gate of the pull-up on the other switch gate

# BIAS MIRROR
BIAS_COPY_STACKS = 2        # unary source stacks in series in the copy branch, which runs on I_REF / 2
CASCODE_BIAS = Device(width=0.5, length=16.0, count=4)   # diode on the copy current for VBC
BIAS_SINK = Device(width=0.42, length=4.0)          # NMOS mirror that feeds the VBC diode
DECOUPLING = Device(width=4.0, length=4.0)          # PMOS capacitor on VBP and on VBC
DUMMIES_SHORTED = False     # series segments leave inner nodes no contact reaches

# MISMATCH MODEL
A_VT_MV_UM = 5.856          # sw_mm_vth0 of pfet_01v8
A_BETA_PCT_UM = 0.0
WIDTH_SIGMA_UM = 0.0
LENGTH_SIGMA_UM = 0.0

# CHARACTERISATION
SPICE_STARTUP = "libs.tech/ngspice/spinit"      # copied into each run folder as .spiceinit
PMOS_INSTANCE = "msky130_fd_pr__pfet_01v8"      # BSIM4 device inside the kit's pfet subcircuit
VDSAT_QUERY = "vdsat"

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}

# RULES
# In um, from libs.tech/klayout/drc/sky130A_mr.drc and libs.tech/magic/sky130A.tech, named after the rule.
RULES = {
    "grid": 0.005,                      # x.1b
    "nwell.pdiff_enclosure": 0.18,      # diff/tap.8
    "nwell.ntap_enclosure": 0.18,       # diff/tap.10
    "nwell.ptap_space": 0.13,           # diff/tap.11
    "difftap.space": 0.27,              # difftap.3
    "diff.gate_extension": 0.25,        # poly.7
    "poly.space": 0.21,                 # poly.2
    "poly.diff_space": 0.075,           # poly.4
    "poly.endcap": 0.13,                # poly.8
    "licon.size": 0.17,                 # licon.1
    "licon.space": 0.17,                # licon.2
    "licon.diff_enclosure": 0.04,       # licon.5a
    "licon.diff_enclosure_end": 0.06,   # licon.5c
    "licon.tap_enclosure_end": 0.12,    # licon.7
    "licon.poly_enclosure": 0.05,       # licon.8
    "licon.poly_enclosure_end": 0.08,   # licon.8a
    "licon.gate_space": 0.055,          # licon.11
    "licon.poly_diff_space": 0.19,      # licon.14
    "licon.poly_pdiff_space": 0.235,    # licon.9 + psdm.5a
    "licon.npc_space": 0.09,            # licon.4
    "npc.licon_enclosure": 0.1,         # NPC grown around poly contacts by Magic
    "implant.enclosure": 0.125,         # nsd.5a, psd.5a, grown around active by Magic
    "implant.space": 0.38,              # nsdm.1, psdm.1
    "li.width": 0.17,                   # li.1
    "li.space": 0.17,                   # li.3
    "li.licon_enclosure_end": 0.08,     # li.5
    "li.area": 0.0561,                  # li.6
    "mcon.size": 0.17,                  # ct.1
    "mcon.space": 0.19,                 # ct.2
    "met1.width": 0.14,                 # m1.1
    "met1.space": 0.14,                 # m1.2
    "met1.mcon_enclosure": 0.03,        # m1.4
    "met1.mcon_enclosure_end": 0.06,    # m1.5
    "met1.area": 0.083,                 # m1.6
    "nwell.ndiff_space": 0.34,          # diff/tap.9
    "poly.width": 0.15,                 # poly.1a
    "via.size": 0.15,                   # via.1a
    "via.space": 0.17,                  # via.2
    "met1.via_enclosure_end": 0.085,    # via.5a
    "met2.width": 0.14,                 # m2.1
    "met2.space": 0.14,                 # m2.2
    "met2.via_enclosure_end": 0.085,    # m2.5
    "met2.area": 0.0676,                # m2.6
    "nwell.space": 1.27,                # nwell.2a
    "via2.size": 0.2,                   # via2.1a
    "via2.space": 0.2,                  # via2.2
    "met2.via2_enclosure": 0.04,        # via2.4
    "met2.via2_enclosure_end": 0.085,   # via2.5
    "met3.width": 0.3,                  # m3.1
    "met3.space": 0.3,                  # m3.2
    "met3.via2_enclosure": 0.065,       # m3.4
    "met3.area": 0.24,                  # m3.6
    "met3.wide_space": 0.4,             # m3.3c, m3.3d, next to metal 3 over 3 um wide
    "via3.size": 0.2,                   # via3.1
    "via3.space": 0.2,                  # via3.2
    "met3.via3_enclosure": 0.06,        # via3.4
    "met3.via3_enclosure_end": 0.09,    # via3.5
    "met4.width": 0.3,                  # m4.1
    "met4.space": 0.3,                  # m4.2
    "met4.via3_enclosure": 0.065,       # m4.3
}

# GUARD RING CHECK
RING_CHECK = {
    "conductors": ("tap", "li1", "met1"),
    "contacts": {"licon": ("tap", "li1"), "mcon": ("li1", "met1")},      # cut: the layers it joins
    "gap": RULES["licon.size"] + RULES["licon.space"],                  # tap contact pitch
}
