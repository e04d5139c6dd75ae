# probes test configuration: one drawn cell, one schematic only
[[cell]]
name = "outer"
layout = "build/layout/outer.gds"

[[cell]]
name = "inner"
layout = ""
