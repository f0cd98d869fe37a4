* the a gates sit {series} below ga
Vseries ga gai {series}
Xdut da db gai gb s vss diffpair
