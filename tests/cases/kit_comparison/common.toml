# Test input: the common point of char/cells.toml
[common]
slew_ns = 0.0966
load_pf = 0.0234
