* test header for tests/test_datasheet_figures.py
.param vdd=1.0
.param rscale=2
