# Kit access for sizing runs

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.2, "vddh": 3.3},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -20, "vdd": 1.08, "vddh": 3.0},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 85, "vdd": 1.32, "vddh": 3.6},
}


def header(corner="tt"):
    """Library lines of one corner."""
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {settings['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {settings['mos']}",
        f".lib {MODELS}/cornerRES.lib {settings['res']}",
        f".lib {MODELS}/cornerCAP.lib {settings['cap']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']} vddh={settings['vddh']}",
    ])


def run(deck_text, folder, name="run"):
    """Run one deck in its own folder on one thread; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log or "error:" in log.lower():
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    return log
