# ----------------------------------------------------------------------------
# kit.py  PDK paths and ngspice run-folder set-up
# ----------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{KIT} is missing under PDK_ROOT ({root})")
    return path


def prepare_run_folder(folder):
    """Put the kit's .spiceinit in folder, so ngspice loads the OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    os.environ["PDK"] = KIT
    return folder
