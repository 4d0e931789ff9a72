# mc_sweep: a mismatch row swept over two loads
[[spec]]
name = "gain_two_loads"
figure = "smallsig.adm_db"
min = 12
samples = 30
at = {cload = ["100f", "200f"]}
