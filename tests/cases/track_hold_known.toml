kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "sfdr"
figure = "track_hold.sfdr_db"
min = 0
max = 1000
unit = "dB"

[[spec]]
name = "sfdr_spice"
figure = "track_hold.sfdr_spice_db"
min = 0
max = 1000
unit = "dB"

[[spec]]
name = "idd"
figure = "track_hold.idd_avg_ua"
min = -1000
max = 1000
unit = "uA"

[[spec]]
name = "amplitude"
figure = "track_hold.held_amplitude_v"
min = 0
max = 10
unit = "V"

[[spec]]
name = "offset"
figure = "track_hold.held_offset_mv"
min = -1000
max = 1000
unit = "mV"
