# A summary whose tau is an integer, not a float
tau_ps = 128
fit_from_fs = 10.0
fit_to_fs = 5000.0
corner = "tt"
points = 9
command = "build/venv/bin/python -m benches.resolution"
