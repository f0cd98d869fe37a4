tile caparray -name caparray_built -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1
