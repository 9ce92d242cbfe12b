# A summary cut off in the middle of a line
tau_ps = 127.8
fit_from_fs = 10.0
fit_to_fs = 5000.0
corner = "t
