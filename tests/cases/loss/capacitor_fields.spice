* Written for tests/test_loss.py: the capacitor on line 4 has no value
.subckt cell a b
Cw0 a b 1f
Cw1 a__n1 b__n2
.ends cell
