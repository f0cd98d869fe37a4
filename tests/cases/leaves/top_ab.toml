[library]
cells = ["top_a"]

[[cell]]
name = "top_ab"
