# mc_no_samples: rows without mismatch samples only
[[spec]]
name = "diff_gain"
figure = "smallsig.adm_db"
min = 12
