* Written for tests/test_loss.py: capacitors with no .subckt around them
Cw0 a b 1f
Cw1 a c 2f
