* an nfet_01v8 subcircuit with one bin (W 1 to 3 um, L 0.15 to 0.18 um) and its kt1, without l, w and p terms
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8}
+ swx_nrds = {89.1*nf/w+443.5}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nrd = {nrd} nrs = {nrs} nf = {nf}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.model nshort_model.32 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6
+ binunit = 2 mobmod = 0 capmod = 2 rdsmod = 0 epsrox = 3.9 toxe = 4.148E-9 toxm = 4.148E-9
+ ndep = 1.7E17 rsh = {swx_nrds} wint = {2.1859E-8+sw_activecd} lint = {1.1932E-8-sw_polycd}
+ vth0 = 0.759048887425729 k1 = 0.90707349 k3 = 2 w0 = 0 lpe0 = 1.0325E-7
+ u0 = 0.041098529733864 ua = -1.228006274061534E-9 ub = 3.523075930692824E-18
+ rdsw = 65.968 rdswmin = 0 prwg = 0.021507 prt = 0 wr = 1
+ kt1 = -0.215534954549333 tnom = 30 ute = -1.3190432 ua1 = -2.3847336E-11 ub1 = 7.0775317E-19
+ cgso = {2.449068E-10/sw_func_tox_lv_ratio} cgdo = {2.449068E-10/sw_func_tox_lv_ratio}
+ cjs = {sw_nsd_pw_cj} cjsws = {3.67354204E-11*sw_func_nsd_pw_cj} cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}
.ends sky130_fd_pr__nfet_01v8
