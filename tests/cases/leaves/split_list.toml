[library]
cells = ["top_a",
         "top_ab"]
