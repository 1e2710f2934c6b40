include = "tests/cases/crossings/rows/limits.toml"

[library]
cells = ["line_driver"]

[[bench]]
name = "drive"
deck = "benches/drive.sp"
as_printed = ["ring_mv"]

[[spec]]
name = "drive_ring"
figure = "drive.ring_mv"
cell = "line_driver"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "iq_out_range"
figure = "quiescent.iq_out_ua"
min = 60
max = 160
at = {temp = [-40, 125], vdd = [1.14, 1.26]}
