[[bench]]
name = "solver_bench"
command = "python3 scripts/solver_bench.py"
no_corners = "logic"

[[bench]]
name = "trim"
command = "python3 scripts/trim_bench.py"
cell = ["ar_core", "ar_pass"]

[[bench]]
name = "noise"
deck = "benches/noise.sp"
