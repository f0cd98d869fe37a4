[library]
cells = ["top_a"]
