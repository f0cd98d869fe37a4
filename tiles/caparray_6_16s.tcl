tile caparray -name caparray_6_16s -leaf mim_unit_6 -groups {A 16 B 16} -dummyring 1 -dummies strip
