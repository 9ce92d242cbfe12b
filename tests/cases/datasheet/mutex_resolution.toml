# Test input for tests/test_datasheet.py, in the form of the metastability report. Not a measurement.
tau_ps = 12.5
fit_from_fs = 2.0
fit_to_fs = 500.0
corner = "tt"
points = 9
command = "python -m benches.resolution"
