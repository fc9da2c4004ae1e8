* Written for tests/test_loss.py: the value on line 5 is not a number
.subckt cell a b
Cw0 a b 1f
Rw0 a a__n1 2.5
Cw1 a__n1 b one
.ends cell
