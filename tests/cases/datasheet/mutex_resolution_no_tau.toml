# Test input for tests/test_datasheet.py: the report without its time constant
fit_from_fs = 2.0
fit_to_fs = 500.0
corner = "tt"
points = 9
command = "python -m benches.resolution"
