[[spec]]
name = "bank_mirror_match"
figure = "ring.mirror_diff_pct"
max = 1
