kind = "analog"
kit = "sky130"

# one point an edge keeps the waveform of a stand-in small
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {edge_points = 1}

[[spec]]
name = "bot_in_p"
figure = "stress.bot_in_p_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "top_ctl_p"
figure = "stress.top_ctl_p_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "ctl_bot_p"
figure = "stress.ctl_bot_p_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "gate_out_p"
figure = "stress.gate_out_p_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "bot_in_n"
figure = "stress.bot_in_n_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "top_ctl_n"
figure = "stress.top_ctl_n_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "ctl_bot_n"
figure = "stress.ctl_bot_n_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "gate_out_n"
figure = "stress.gate_out_n_v"
min = -10
max = 10
unit = "V"

[[spec]]
name = "kick_fall"
figure = "stress.kick_fall_ps"
min = 0
max = 10000
unit = "ps"

[[spec]]
name = "kick_rise"
figure = "stress.kick_rise_ps"
min = 0
max = 10000
unit = "ps"
