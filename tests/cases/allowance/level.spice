* a hand-written level cell for the allowance's tests: two rings' nodes a1-a3 and b1-b3, tied pairwise
.subckt level a1 a2 a3 b1 b2 b3 TOP BOT
Cw0 a1 BOT 1f
Cw1 a2 BOT 1f
Cw2 a3 TOP 1f
Cw3 b1 BOT 2f
Cw4 b2 TOP 2f
Cw5 b3 BOT 2f
Cw6 a1 b1 0.5f
Cw7 a2 b2 0.5f
Cw8 a3 b3 0.5f
.ends level
