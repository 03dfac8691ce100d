# Rows for the tests of the datasheet's table writer
kind = "models"
kit = "sky130"

[library]
cells = ["input_n", "output_stage"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "register_flow"
command = "logic/flow/run.sh"
no_corners = "own corners"

[[spec]]
name = "bandwidth"
figure = "loop.ugbw_mhz"
min = 2
unit = "MHz"
about = "Unity-gain bandwidth"

[[spec]]
name = "noise"
figure = "loop.noise_nv"
max = 300
unit = "nV/rtHz"
about = "Noise at 10 Hz"
stretch = true

[[spec]]
name = "quiescent"
figure = "loop.iq_ua"
min = 50
max = 400
unit = "uA"
about = "Output quiescent current"

[[spec]]
name = "hold"
figure = "register_flow.hold_slack_ns"
min = 0
unit = "ns"
about = "Hold slack"

[[cell]]
name = "input_n"
layout = "build/layout/input_n.gds"
