* stress monitor case, peaks on either side of window edges
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
Xdut inp inn outp outn clk vdd vss bootswitch
Vdd vdd 0 1.8
Vss vss 0 0
.control
set filetype=ascii
save all
tran 1p 6n
write stress.raw
.endc
.end
