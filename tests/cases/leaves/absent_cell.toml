[library]
cells = ["top_a", "absent"]
