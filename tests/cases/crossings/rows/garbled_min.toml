[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 5S
