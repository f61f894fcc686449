"""Prints a signoff configuration of the pixel and an N x N array, for DRC and LVS only."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rowsa.array import Shape, array_ports  # noqa: E402

size = int(sys.argv[1])
shape = Shape(size, size)
name = shape.name
ports = array_ports(shape)

print(f'''# scale run of the {size}x{size} array, DRC and LVS only
include = "signoff/pixel.limits.toml"

[library]
cells = ["pixel", "{name}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
parasitics = "rc"

[[cell]]
name = "pixel"
ports = "NODE WEST NORTH SEL OUT VGV VGH VKEEP AVDD AGND BASE"

[[cell]]
name = "{name}"
ports = "{' '.join(ports)}"

[spice]
options = "gmin=1e-15"
''')
