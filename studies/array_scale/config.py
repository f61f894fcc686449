"""Prints a signoff configuration of the pixel and an N x N array, for DRC and LVS only."""

import sys

size = int(sys.argv[1])
name = f"pixel_array{size}x{size}"

# the corner pixel's node is EAST{N-1} alone, as in signoff/pixel.toml
ports = [f"SEL{row}" for row in range(size)] + [f"OUT{column}" for column in range(size)]
ports += [f"WEST{row}" for row in range(size)] + [f"NORTH{column}" for column in range(size)]
ports += [f"EAST{row}" for row in range(size)] + [f"SOUTH{column}" for column in range(size - 1)]
ports += ["VGV", "VGH", "VKEEP", "AVDD", "AGND"]
ports += [f"BASE{row}_{column}" for row in range(size) for column in range(size)]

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
