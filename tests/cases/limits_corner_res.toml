[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "high"
