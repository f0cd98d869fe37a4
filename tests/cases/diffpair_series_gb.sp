* the b gates sit {series} below gb
Vseries gb gbi {series}
Xdut da db ga gbi s vss diffpair
