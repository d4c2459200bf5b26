* no transistor at all
.subckt pair a b
C0 a b 1f
.ends pair
