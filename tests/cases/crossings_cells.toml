# known-answer case for the crossing table's list of drawn cells, through an include
include = "tests/cases/crossings_cells_base.toml"

[[cell]]
name = "delta"
layout = "build/layout/delta.gds"

[[cell]]
name = "gamma"
layout = ""
