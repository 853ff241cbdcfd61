# ---------------------------------------------------------------------------
# kit.py   corners and model lines of the design runs
# ---------------------------------------------------------------------------

import os

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# process, vdd, temp, res, cap, lspread
CORNERS = {
    "tt":        ("tt", 1.2, 27, "typ", "typ", 1.0),
    "slow":      ("ss", 1.08, 85, "wcs", "wcs", 1.03),
    "slow_cold": ("ss", 1.08, -20, "wcs", "wcs", 1.03),
    "fast":      ("ff", 1.32, -20, "bcs", "bcs", 0.97),

    # crossings of the specification's ranges, design runs only
    "fast_hot_low": ("ff", 1.08, 85, "typ", "typ", 1.0),
    "slow_bcs":     ("ss", 1.08, 85, "bcs", "bcs", 0.97),
    "fast_wcs":     ("ff", 1.32, -20, "wcs", "wcs", 1.03),
    "typ_hot_low":  ("tt", 1.08, 85, "typ", "typ", 1.0),
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))


def run_folder(folder):
    """Make a run folder with the .spiceinit that loads the kit's OSDI models."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)


def models(corner):
    """Model, temperature and supply lines of a corner."""
    process, vdd, temp, res, cap, lspread = CORNERS[corner]
    return (f".lib {KIT}/models/cornerMOSlv.lib mos_{process}\n"
            f".lib {KIT}/models/cornerMOShv.lib mos_{process}\n"
            f".lib {KIT}/models/cornerRES.lib res_{res}\n"
            f".lib {KIT}/models/cornerCAP.lib cap_{cap}\n"
            f".lib {KIT}/models/cornerDIO.lib dio_{'tt' if process == 'tt' else process}\n"
            f".temp {temp}\n"
            f".param vdd={vdd} lspread={lspread}")
