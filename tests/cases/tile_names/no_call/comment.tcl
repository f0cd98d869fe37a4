# a tile file with its call left out
