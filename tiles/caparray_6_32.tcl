tile caparray -name caparray_6_32 -leaf mim_unit_6 -groups {A 32 B 32} -dummyring 1
