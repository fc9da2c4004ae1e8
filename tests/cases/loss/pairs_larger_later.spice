* Written for tests/test_loss.py: the larger pair, vloc to vss, comes after the smaller one
.subckt cell vdd vss out_n vloc
Cw0 vloc__w_n2082_8942t14 out_n__label1xt4 6.656e-17
Cw1 out_n vloc__w_n2082_8942t0 3.30475e-17
Rw0 vloc vloc__w_n2082_8942t0 16.8353
Cw2 vss vloc__w_n2082_8942t14 9.3898e-16
Cw3 vloc__w_n2082_8942t2 vss__label5xt3 1.2f
Cw4 vdd vss 0.3f
.ends cell
