# hand-made limits
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "iq_out"
figure = "quiescent.iq_out_ua"
min = 60
max = 160
unit = "uA"

[[spec]]
name = "iq_out_mismatch"
figure = "mc.iq_out_ua"
min = 60
max = 160
samples = 40
corners = ["tt"]

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 55.5e0
