[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -60

[[spec]]
name = "thd_fourier"
figure = "thd.thd_db"
max = -60
