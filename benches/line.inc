* data line, five sections of 2 kOhm and 4 pF
rl1 OUT l1 2k
cl1 l1 0 4p
rl2 l1 l2 2k
cl2 l2 0 4p
rl3 l2 l3 2k
cl3 l3 0 4p
rl4 l3 l4 2k
cl4 l4 0 4p
rl5 l4 FAR 2k
cl5 FAR 0 4p
