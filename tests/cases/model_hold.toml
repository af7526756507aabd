# The model beside the transistors with CH at its drawn size or halved, outside CI:
# `make model-hold`. The cells are schematics from the folder given as cells.

kind = "models"
kit = "ihp-sg13g2"

[vars]
cells = "ip"

[models]
no_liberty = "an analog column buffer with no timing arcs; its rows are judged on the transistors"

[library]
cells = ["isabo_core", "isabo_trim_dac", "isabo_comparator", "isabo_level_up", "isabo_level_down"]
schematic = "$cells/{cell}.sp"

[spice]
options = "method=gear reltol=1e-4 rshunt=1e12"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = { vddd = 1.2 }

[[bench]]
name = "model"
command = "python3 benches/model_bench.py --comparison"
cell = ["isabo_core", "isabo_trim_dac", "isabo_comparator", "isabo_level_down"]
minutes = 5
as_printed = ["residual_error_mv"]
