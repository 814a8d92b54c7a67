# known-answer case: a library layout draws every cell but the one that takes it away
[library]
cells = ["alpha", "beta"]
layout = "build/layout/{cell}.gds"

[[cell]]
name = "alpha"
layout = ""
