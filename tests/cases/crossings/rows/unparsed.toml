[[spec]]
name = "pm"
figure = "loop.pm_deg"
corners = [
    "tt",
]
