[process]
kit = "sky130A
corner = tt
[loop
current_na = 40 nA
