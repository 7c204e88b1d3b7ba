# Small grid for the command-line tests
[common]
slew_ns = 0.0966
load_pf = 0.0234

[cell.wo_inv_1]
kind = "logic"
like = "sg13g2_inv_1"
functions = { Y = "!A" }
slews_ns = [0.0186, 0.174]
loads_pf = [0.001, 0.039]

[cell.wo_tap]
kind = "tap"
