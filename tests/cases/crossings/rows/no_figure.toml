[[spec]]
name = "pm"
min = 55
