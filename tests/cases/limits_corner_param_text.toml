[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vcc = "3.3"}
