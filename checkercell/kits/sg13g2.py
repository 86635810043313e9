from checkercell.sizing import Device

NAME = "sg13g2"
PDK_DIR = "ihp-sg13g2"
VDD = 1.2
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
MISMATCH_SECTIONS = {"tt": "mos_tt_mismatch", "ss": "mos_ss_mismatch", "ff": "mos_ff_mismatch"}
SPICE_INIT = []
SPICE_OPTIONS = []
NETLIST_UNIT = 1e-6         # device sizes are written in metres

# DEVICES
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
MIN_WIDTH = 0.15
MIN_LENGTH = 0.13
MAX_SEGMENT_LENGTH = None
MIN_SOURCE_WIDTH = 0.3      # width error of 4 nm alone is 1.3 percent here

# SIZING
UNIT_CURRENT = 10e-9        # A, the LSB the sources were characterised at
UNARY_SOURCE = Device(width=1.0, length=20.0, count=1)
CASCODE = Device(width=0.5, length=1.0)
BINARY_TRIM = {4: 20.48, 2: 21.2, 1: 22.6}     # um, segment at VDD of each binary source, trimmed at tt
SWITCH = Device(width=0.3, length=0.13)

# DIGITAL
LOGIC_NMOS = Device(width=0.15, length=0.13)
LOGIC_PMOS = Device(width=0.15, length=0.13)
BUFFER_PULL_DOWN = Device(width=0.3, length=0.13)
BUFFER_PULL_UP = Device(width=0.15, length=2.0)    # weak by its length, sets the slow rise

# BIAS MIRROR
BIAS_COPY_STACKS = 1        # unary source stacks in series in the copy branch, which runs on I_REF
CASCODE_BIAS = Device(width=0.5, length=30.0, count=1)   # diode on 80 nA for VBC
BIAS_SINK = Device(width=0.3, length=4.0)           # NMOS mirror that feeds the VBC diode
DECOUPLING = Device(width=3.0, length=3.0)          # PMOS capacitor on VBP and on VBC
DUMMIES_SHORTED = True     # every node of a dummy source is tied to VDD

# MISMATCH MODEL
A_VT_MV_UM = 2.2            # sg13g2_lv_pmos_delvto_mm
A_BETA_PCT_UM = 0.33        # sg13g2_lv_pmos_factuo_mm
WIDTH_SIGMA_UM = 0.004      # sg13g2_lv_pmos_dw_mm, on every device
LENGTH_SIGMA_UM = 0.002     # sg13g2_lv_pmos_dl_mm

# CHARACTERISATION
SPICE_STARTUP = "libs.tech/ngspice/.spiceinit"  # loads the PSP OSDI models, needs PDK set
PMOS_INSTANCE = "nsg13_lv_pmos"                 # PSP device inside the kit's pmos subcircuit
VDSAT_QUERY = "vdss"

# PCELLS
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# LAYERS
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_label": (8, 25),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_label": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_label": (30, 25),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "boundary": (189, 0),
}

# RULES
RULES = {
    "grid": 0.005,          # manufacturing grid
    "Act.b": 0.21,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Gat.b": 0.18,
    "Gat.d": 0.07,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,           # um2
    "M1.e": 0.22,           # beside Metal1 over 0.3 um wide, run over 1 um
    "NW.f": 0.24,
    "NW.c": 0.31,
    "pSD.b": 0.31,
    "pSD.c1": 0.03,
    "pSD.d1": 0.03,
    "NBL.a": 1.0,
    "NBL.f": 0.5,
    "NBL.e": 1.0,
    "NW.d": 0.31,
    "pSD.d": 0.18,
    "pSD.j": 0.3,
    "M2.a": 0.2,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,          # um2
    "M2.e": 0.24,           # beside Metal2 over 0.39 um wide, run over 1 um
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "V2.a": 0.19,
    "V2.b": 0.22,
    "V2.c": 0.005,
    "V2.c1": 0.05,
    "M3.a": 0.2,
    "M3.b": 0.21,
    "M3.c": 0.005,
    "M3.c1": 0.05,
    "M3.d": 0.144,          # um2
    "LU.a": 20.0,
}

# GUARD RING CHECK
RING_CHECK = {
    "conductors": ("activ", "metal1"),
    "contacts": {"cont": ("activ", "metal1")},      # cut: the layers it joins
    "gap": RULES["Cnt.a"] + RULES["Cnt.b"],         # tap contact pitch
}
