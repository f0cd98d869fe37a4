tile caparray -name caparray_4_8 -leaf mim_unit_4 -groups {A 8 B 8} -dummyring 1
