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
