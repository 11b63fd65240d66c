[[corner]]
name = "typ"
process = "typical"
vdd = 1.2
temp = 25
