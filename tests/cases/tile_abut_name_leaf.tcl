tile abut -name ptap_strip -cell diffpair -columns 2 -rows 2
