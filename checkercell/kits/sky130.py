from checkercell.sizing import Device

NAME = "sky130"
SIGNOFF_KIT = "sky130"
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
UNARY_SOURCE = Device(width=1.0, length=12.0, count=2)
CASCODE = Device(width=1.0, length=1.0)
SWITCH = Device(width=0.42, length=0.15)

# MISMATCH MODEL
A_VT_MV_UM = 5.856          # sw_mm_vth0 of pfet_01v8
A_BETA_PCT_UM = 0.0
WIDTH_SIGMA_UM = 0.0
LENGTH_SIGMA_UM = 0.0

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
}

# RULES
RULES = {}
