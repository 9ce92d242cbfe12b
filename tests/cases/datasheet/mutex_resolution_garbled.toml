# Test input for tests/test_datasheet.py: the report cut off in the middle of a line
tau_ps = 12.5
fit_from_fs = 2.0
fit_to_fs = 5
corner = "tt
