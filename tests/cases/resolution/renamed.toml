# A summary whose tau is under another name
tau = 127.8
fit_from_fs = 10.0
fit_to_fs = 5000.0
corner = "tt"
points = 9
command = "build/venv/bin/python -m benches.resolution"
