tile caparray -name caparray_4_32 -leaf mim_unit_4 -groups {A 32 B 32} -dummyring 1
