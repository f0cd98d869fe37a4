[library]
layout = "build/tiles/{cell}.gds"
