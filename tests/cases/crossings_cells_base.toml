# known-answer case for the crossing table's list of drawn cells
[library]
cells = ["alpha", "beta", "gamma"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "beta"
layout = "build/layout/beta.gds"
