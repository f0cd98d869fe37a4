tile caparray -name caparray_6_8s -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1 -dummies strip
