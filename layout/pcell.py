# One kit PCell into its own GDS
import pya

# Read the device and its parameters from the command line
parameters = dict(pair.split("=", 1) for pair in params.split(","))
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# Make the PCell and flatten it into a plain cell
device = layout.create_cell(pcell, "SG13_dev", parameters)
if device is None:
    raise SystemExit(f"no PCell {pcell} in SG13_dev")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
print(f"wrote {out}: {pcell} {params}")
