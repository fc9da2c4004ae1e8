* Written for tests/test_loss.py: the larger pair, out_p to rf_n, comes first
.subckt cell vdd vss rf_n out_p
Cw0 out_p__label3xt4 rf_n__label2xt1 2f
Cw1 rf_n out_p__label3xn8 1.5e-15
Cw2 out_p__label3xt1 vss 4e-16
Rw0 out_p out_p__label3xt4 3.42973
Rw1 rf_n__label2xt1 vss 1f
X0 out_p__label3xt1 rf_n__label2xt1 vss vss sg13_lv_nmos w=20u
+ l=0.28u
Cw3 VSS out_p__label3xt2 0.5f
cw4 out_p__label3xt4 out_p__label3xn8 2.5e-16
.ends cell
