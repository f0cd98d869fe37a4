tile caparray -name caparray_4_32s -leaf mim_unit_4 -groups {A 32 B 32} -dummyring 1 -dummies strip
