# ----------------------------------------------------------------------------
# devices.py  kit PCells for the DAC unit array
# ----------------------------------------------------------------------------
# Runs under KLayout's Python ($PYTHON_EXE), which has the klayout module.
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers SG13_dev

# ---- devices ----
# Cell names are fixed here because gdstk merges this file into the array,
# and KLayout's own variant names (pmos, pmos$1) would clash.
DEVICES = {
    "unit_source":  ("pmos",  {"w": "1.6u", "l": "10u",   "ng": "1"}),
    "unit_cascode": ("pmos",  {"w": "1.6u", "l": "1u",    "ng": "1"}),
    "unit_switch":  ("pmos",  {"w": "1u",   "l": "0.13u", "ng": "1"}),
    "unit_tie":     ("ntap1", {"w": "1u",   "l": "0.78u"}),
}


def main(target):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("devices")
    for name, (pcell, params) in DEVICES.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"devices: SG13_dev has no PCell {pcell}")
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        cell.name = name
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

    # static copies only; the PCell variants are dropped
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.is_proxy()]:
        layout.delete_cell(index)

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(target, options)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gp_dac_array_devices.gds")
