tile caparray -name caparray_4_16 -leaf mim_unit_4 -groups {A 16 B 16} -dummyring 1
