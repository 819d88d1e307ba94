"""Pin and net names, fixed in one place for every primitive and cell."""
VDD, VSS = "VDD", "VSS"
VBN, VBP = "VBN", "VBP"
# primitive terminals: a true/complement pair of gates and of drains
G, G_N = "G", "G_N"
D, D_N = "D", "D_N"
S = "S"
