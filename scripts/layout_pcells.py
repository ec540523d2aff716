# Device cells from the kit's KLayout PCells, one GDS a cell
# run as: klayout -zz -r scripts/layout_pcells.py -rd out=build/layout/pcells
import os

import pya

DEVICES = {
    "rppd_unit": ("rppd", {"w": "2u", "l": "20u", "b": "0", "ps": "0.18u"}),
    "rsil_segment": ("rsil", {"w": "1u", "l": "21u", "b": "0", "ps": "0.18u"}),
    "pmos_input": ("pmosHV", {"w": "195u", "ws": "39u", "l": "3.6u", "ng": "5"}),
    "pmos_diode": ("pmosHV", {"w": "4u", "ws": "4u", "l": "5u", "ng": "1"}),
    "pmos_tail": ("pmosHV", {"w": "8u", "ws": "4u", "l": "5u", "ng": "2"}),
    "pmos_source": ("pmosHV", {"w": "40u", "ws": "4u", "l": "5u", "ng": "10"}),
    "pmos_switch": ("pmosHV", {"w": "1u", "ws": "1u", "l": "0.5u", "ng": "1"}),
    "nmos_load": ("nmosHV", {"w": "6u", "ws": "6u", "l": "10u", "ng": "1"}),
    "nmos_second": ("nmosHV", {"w": "24u", "ws": "8u", "l": "1u", "ng": "3"}),
    "nmos_switch": ("nmosHV", {"w": "1u", "ws": "1u", "l": "0.6u", "ng": "1"}),
    "cap_miller": ("cmim", {"w": "60u", "l": "60u"}),
}

out = globals().get("out", "build/layout/pcells")
os.makedirs(out, exist_ok=True)

for name, (pcell, params) in DEVICES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"{name}: PCell {pcell} not found")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.cleanup()
    layout.write(os.path.join(out, f"{name}.gds"))
    print(name, top.bbox().to_s())
