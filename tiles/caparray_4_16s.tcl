tile caparray -name caparray_4_16s -leaf mim_unit_4 -groups {A 16 B 16} -dummyring 1 -dummies strip
