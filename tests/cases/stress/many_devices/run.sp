* stress monitor case, one device more than the ranked list holds
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
Xdut inp inn outp outn clk vdd vss bootswitch
Vdd vdd 0 1.8
Vss vss 0 0
.control
set filetype=ascii
save all
tran 100p 2n
write stress.raw
.endc
.end
