include = "signoff/pad.limits.toml"

[library]
cells = ["ufp_capbank3"]
layout = "build/gds/{cell}.gds"
schematic = "schematics/{cell}.spice"
lef = ["lef/{cell}.lef"]

[[cell]]
name = "ufp_capbank3"
row = false
ports = "B B2 B1 B0 iovss"
extracted = "build/extracted/ufp_capbank3.spice"
reason = "a switched capacitor bank has no logic output"
