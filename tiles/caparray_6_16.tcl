tile caparray -name caparray_6_16 -leaf mim_unit_6 -groups {A 16 B 16} -dummyring 1
